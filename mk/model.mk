# Real-number model on the hand-written typical parameters

.PHONY: model

model:
	$(PYTHON) benches/model.py --params tests/cases/model_params_typical.json --folder build/model
