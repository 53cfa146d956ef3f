# Corner crossings: each block's shortest bench at six corners, outside CI

CROSSINGS_JOBS ?= 3

.PHONY: crossings

# The modulator deck needs the DWA library, so the build comes first. The configuration includes no locked
# limits file, so the lock check is left out and the run judges the spec rows alone (PARTIAL when all are
# met, FAIL when one is missed). With three runs at a time the whole run takes about 80 minutes, and with
# CROSSINGS_JOBS=8 on an idle machine about 35.
crossings: build
	signoff run -j $(CROSSINGS_JOBS) --only spec crossings/crossings.toml
