# Real-number model on the hand-written typical parameters

.PHONY: model noise-referral

model:
	$(PYTHON) benches/model.py --params tests/cases/model_params_typical.json --folder build/model

# Transient check of integrator 1's noise referral, on the schematic at typical (outside the sign-off)
noise-referral:
	$(PYTHON) benches/noise_referral.py --folder build/noise_referral
