# DWA: Verilator library for ngspice d_cosim, and its loop-path check

DWA_BUILD := build/dwa
DWA_COSIM := $(DWA_BUILD)/dwa_cosim.so
DWA_CHECK := $(DWA_BUILD)/check

BUILD_TARGETS += $(DWA_COSIM)

.PHONY: dwa-cosim dwa-cosim-check dwa-rtl dwa-flow

dwa-cosim: $(DWA_COSIM)

# vlnggen names the library after the first source that ends in .v and writes it to the working
# directory, so the top is linked there under that name. ngspice exits 0 even when Verilator or
# g++ fails, so the library is removed first and tested for afterwards. The caller's compiler
# flags are dropped so that nothing like -march=native reaches the build.
$(DWA_COSIM): rtl/dwa_cosim.sv rtl/dwa.sv
	rm -rf $(DWA_BUILD)/dwa_cosim_obj_dir $@
	mkdir -p $(DWA_BUILD)
	ln -sfn ../../rtl/dwa_cosim.sv $(DWA_BUILD)/dwa_cosim.v
	cd $(DWA_BUILD) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS \
		ngspice vlnggen -- --top-module dwa_cosim dwa_cosim.v ../../rtl/dwa.sv > vlnggen.log 2>&1
	test -f $@ || { cat $(DWA_BUILD)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# codes 3 4 0 2 5 3 through standard cells, bridges and the library, with $$ROOT set as signoff does
dwa-cosim-check: $(DWA_COSIM)
	rm -rf $(DWA_CHECK)
	mkdir -p $(DWA_CHECK)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(DWA_CHECK)/
	sed 's|\$$ROOT|$(CURDIR)|g' tests/cases/dwa_cosim_check.sp > $(DWA_CHECK)/dwa_cosim_check.sp
	cd $(DWA_CHECK) && PDK=ihp-sg13g2 ngspice -b dwa_cosim_check.sp > dwa_cosim_check.log 2>&1 \
		|| { tail -20 dwa_cosim_check.log; exit 1; }
	grep -E '^(cycle|reset)' $(DWA_CHECK)/dwa_cosim_check.log
	grep -E '^dwa_cosim: 13 passed, 0 failed$$' $(DWA_CHECK)/dwa_cosim_check.log \
		|| { grep '^dwa_cosim:' $(DWA_CHECK)/dwa_cosim_check.log; exit 1; }

dwa-rtl:
	$(PYTHON) tb/run_dwa_rtl.py

# the stock OpenROAD flow from scratch into build/flow, on two cores
dwa-flow:
	NUM_CORES=2 flow/dwa_flow.sh $(CURDIR)/build/flow
