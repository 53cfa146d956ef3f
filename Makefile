# Snirot build, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/snirot.toml

.PHONY: all setup build tables test pytest signoff modulator pending

all: build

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

# The ten whole-circuit runs outnumber the cores. Starting them together, rather than two of them back to
# back, shortens the sign-off by about half an hour.
signoff:
	signoff run -j 14 $(CONFIG)

test: build tables dwa-cosim-check pytest signoff

# the whole modulator at typical, with its codes and power
modulator: build
	signoff sim $(CONFIG) modulator --corner tt --at vin=0.5
	$(PYTHON) benches/codes.py build/signoff/snirot.sim.modulator/spec/modulator/tt_vin_0.5

pending:
	@cat signoff/pending
