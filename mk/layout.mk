# Integrator 1 layout, the drawn cells of its settling testbench, and the picture

LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
INTEGRATOR1_GDS := build/layout/integrator1.gds
BENCH_CELL_GDS := build/layout/bias.gds build/layout/bootswitch.gds

BUILD_TARGETS += $(INTEGRATOR1_GDS) $(BENCH_CELL_GDS)

.PHONY: layout layout-picture layout-coupling

layout: $(INTEGRATOR1_GDS) $(BENCH_CELL_GDS)

$(INTEGRATOR1_GDS): layout/integrator1.py
	$(LAYOUT_PYTHON) layout/integrator1.py $@

$(BENCH_CELL_GDS) &: layout/bench_cells.py layout/integrator1.py
	$(LAYOUT_PYTHON) layout/bench_cells.py build/layout

# picture for the documents, redrawn only on request
layout-picture: $(INTEGRATOR1_GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(INTEGRATOR1_GDS) doc/integrator1_layout.png

# coupling of the summing nodes and top plates to the switching nets, from a fresh extraction
layout-coupling: $(INTEGRATOR1_GDS) $(BENCH_CELL_GDS)
	signoff extract signoff/integrator1.toml integrator1
	$(LAYOUT_PYTHON) layout/coupling.py build/extracted/integrator1.spice
