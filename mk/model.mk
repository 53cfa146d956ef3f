# Real-number model on the hand-written typical parameters

.PHONY: model noise-referral model-loop-thresholds

CORNER ?= tt

model:
	$(PYTHON) benches/model.py --params tests/cases/model_params_typical.json --units tests/cases/model_units_typical.json --folder build/model

# Transient check of integrator 1's noise referral, on the schematic at typical (outside the sign-off)
noise-referral:
	$(PYTHON) benches/noise_referral.py --folder build/noise_referral

# The model bench with its thresholds searched in the loop, at one corner without mismatch (outside the sign-off)
model-loop-thresholds: build
	MODEL_THRESHOLDS=loop signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/signoff/model-loop-thresholds
