# Snirot build, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/snirot.toml

.PHONY: all help setup build tables check test pytest signoff modulator pending

all: build

help:
	@echo "make setup      Python packages of the benches and tests"
	@echo "make build      DWA library for ngspice and the integrator 1 layout"
	@echo "make check      build, gm/ID tables, d_cosim check and pytest, without the sign-off"
	@echo "make test       check, then the whole sign-off (the CI test command)"
	@echo "make modulator  the whole modulator at typical with half-scale input"
	@echo "make model      the real-number model on the typical test parameters"
	@echo "make noise-referral  transient check of integrator 1's noise referral (schematic, tt)"
	@echo "make model-loop-thresholds  the model bench with its thresholds searched in the loop (CORNER=tt)"
	@echo "make dwa-flow   the DWA through the stock OpenROAD flow into build/flow"
	@echo "make datasheet  the curves of the datasheet (model, settle and stability runs at tt)"
	@echo "make crossings  each block's shortest bench at the corner crossings (outside CI)"
	@echo "make pending    the open items of the sign-off"

-include mk/*.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: $(BUILD_TARGETS)

# gm/ID tables, regenerated beside the committed ones and compared
tables:
	$(PYTHON) sizing/gmid.py --out build/tables
	diff -r -q sizing/tables build/tables

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run together, and the short one's log follows the long one's. Every run of the
# modulator's sign-off starts at once (about 95 of them), because the sign-off starts runs in the order of the
# locked rows, which puts the 27 model runs and the 40 latch samples ahead of the nine modulator runs, the
# longest of all. With 14 threads those started 25 minutes late. The benches' time limits allow for the
# shared cores.
signoff:
	mkdir -p build
	signoff run -j 2 signoff/integrator1.toml > build/integrator1-signoff.log 2>&1 & drawn=$$!; \
	signoff run -j 100 $(CONFIG); status=$$?; \
	wait $$drawn || status=1; \
	cat build/integrator1-signoff.log; \
	exit $$status

check: build tables dwa-cosim-check pytest

test: check signoff

# the whole modulator at typical, with its codes and power
modulator: build
	signoff sim $(CONFIG) modulator --corner tt --at vin=0.5
	$(PYTHON) benches/codes.py build/signoff/snirot.sim.modulator/spec/modulator/tt_vin_0.5

pending:
	@cat signoff/pending
