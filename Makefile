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

# run_decks CORNERS DECKS: every deck in every corner's folder; a deck that
# prints an error or no figure stops the run
define run_decks
	set -e; for corner in $(1); do for deck in $(2); do \
	  name=$$(basename $$deck .sp); log=build/blocks/$$corner/$$name.log; \
	  (cd build/blocks/$$corner && $(NGSPICE) -b $(CURDIR)/$$deck > $$name.log 2>&1); \
	  if grep -q -i error $$log || ! grep -q -E '^[a-z_]+ *= ' $$log; then \
	    echo "$$corner $$name: no figure, see $$log" >&2; exit 1; fi; \
	  grep -E '^[a-z_]+ *= ' $$log | sed "s/^/$$corner $$name /"; \
	done; done
endef

blocks: $(foreach corner,$(CORNERS),build/blocks/$(corner)/corner.inc)
	$(call run_decks,$(CORNERS),$(BLOCK_DECKS))

cross: $(foreach corner,$(CROSS_CORNERS),build/blocks/$(corner)/corner.inc)
	$(call run_decks,$(CROSS_CORNERS),bench/blocks/bod_trip.sp)

clean:
	rm -rf build
