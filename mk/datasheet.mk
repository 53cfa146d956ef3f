# Curves of the datasheet: one model run at tt for its parameters, the settle bench on the extracted
# integrator 1 and the stability bench, then the plots into doc/

.PHONY: datasheet

DATASHEET_RUN ?= make datasheet

datasheet: build
	rm -rf build/datasheet
	signoff sim signoff/snirot.toml model --corner tt --samples 0 --out build/datasheet/model
	signoff sim signoff/integrator1.toml settle --corner tt --out build/datasheet/settle
	signoff sim signoff/snirot.toml stability --corner tt --out build/datasheet/stability
	$(PYTHON) doc/plots.py --model build/datasheet/model/spec/model/tt --settle build/datasheet/settle/spec/settle/tt \
		--stability build/datasheet/stability/spec/stability/tt --run "$(DATASHEET_RUN)" --out doc
