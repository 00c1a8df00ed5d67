# ==============================================================================
# Makefile  Benches, block runs and tests of the power-on reset
# ==============================================================================

PDK_ROOT ?= /opt/pdk
SIGNOFF  ?= signoff
PYTHON   ?= python3
NGSPICE  ?= ngspice
JOBS     ?= 8
MODELS   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice

# ------------------------------------------------------------------------------
# Corners of the block runs: MOS, resistor, capacitor, diode, temperature, supply
# ------------------------------------------------------------------------------

CORNERS        := tt slow_cold fast_hot slow_hot fast_cold
corner_tt        := mos_tt res_typ cap_typ dio_tt 27 1.2
corner_slow_cold := mos_ss res_wcs cap_wcs dio_ss 0  1.08
corner_fast_hot  := mos_ff res_bcs cap_bcs dio_ff 70 1.32
corner_slow_hot  := mos_ss res_wcs cap_wcs dio_ss 70 1.08
corner_fast_cold := mos_ff res_bcs cap_bcs dio_ff 0  1.32

# NMOS and PMOS moved apart, run once outside CI for the datasheet
CROSS_CORNERS    := sf fs
corner_sf        := mos_sf res_typ cap_typ dio_tt 27 1.2
corner_fs        := mos_fs res_typ cap_typ dio_tt 27 1.2

BLOCK_DECKS := $(wildcard bench/blocks/*.sp)

.PHONY: install powerup test unit signoff blocks cross clean

# ------------------------------------------------------------------------------
# Main bench and tests
# ------------------------------------------------------------------------------

install:
	.ci/install

powerup: install
	$(SIGNOFF) sim signoff/por.toml powerup --corner tt -j $(JOBS)

test: install
	$(MAKE) unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS); done

# ------------------------------------------------------------------------------
# Block runs, one folder per corner
# ------------------------------------------------------------------------------

build/blocks/%/corner.inc:
	mkdir -p $(@D)
	set -- $(corner_$*); \
	printf '%s\n' ".lib $(MODELS)/cornerMOSlv.lib $$1" ".lib $(MODELS)/cornerRES.lib $$2" \
	  ".lib $(MODELS)/cornerCAP.lib $$3" ".lib $(MODELS)/cornerDIO.lib $$4" \
	  ".temp $$5" ".param vdd=$$6" > $@
	printf '%s\n' "set num_threads=1" "set ng_nomodcheck" \
	  "setcs sourcepath = ( \$$sourcepath $(MODELS) $(CELLS) $(CURDIR)/spice )" \
	  "osdi '$(OSDI)/psp103.osdi'" "osdi '$(OSDI)/psp103_nqs.osdi'" \
	  "osdi '$(OSDI)/r3_cmc.osdi'" "osdi '$(OSDI)/mosvar.osdi'" > $(@D)/.spiceinit

blocks: $(foreach corner,$(CORNERS),build/blocks/$(corner)/corner.inc)
	set -e; for corner in $(CORNERS); do for deck in $(BLOCK_DECKS); do \
	  name=$$(basename $$deck .sp); \
	  (cd build/blocks/$$corner && $(NGSPICE) -b $(CURDIR)/$$deck > $$name.log 2>&1); \
	  grep -E '^[a-z_]+ *= ' build/blocks/$$corner/$$name.log | sed "s/^/$$corner $$name /"; \
	done; done

cross: $(foreach corner,$(CROSS_CORNERS),build/blocks/$(corner)/corner.inc)
	set -e; for corner in $(CROSS_CORNERS); do \
	  (cd build/blocks/$$corner && $(NGSPICE) -b $(CURDIR)/bench/blocks/bod_trip.sp > bod_trip.log 2>&1); \
	  grep -E '^[a-z_]+ *= ' build/blocks/$$corner/bod_trip.log | sed "s/^/$$corner bod_trip /"; \
	done

clean:
	rm -rf build
