# Integrator 1 layout and its picture

LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
INTEGRATOR1_GDS := build/layout/integrator1.gds

BUILD_TARGETS += $(INTEGRATOR1_GDS)

.PHONY: layout layout-picture

layout: $(INTEGRATOR1_GDS)

$(INTEGRATOR1_GDS): layout/integrator1.py
	$(LAYOUT_PYTHON) layout/integrator1.py $@

# picture for the documents, redrawn only on request
layout-picture: $(INTEGRATOR1_GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(INTEGRATOR1_GDS) doc/integrator1_layout.png
