# ==============================================================================
# Makefile  Benches, block runs and tests of the power-on reset
# ==============================================================================

PDK_ROOT ?= /opt/pdk
SIGNOFF  ?= signoff
PYTHON   ?= python3
NGSPICE  ?= ngspice
JOBS     ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n / 2 : 2 )))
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

BLOCK_DECKS := $(wildcard bench/blocks/*.sp)

.PHONY: install powerup test unit signoff blocks model-records clean

# ------------------------------------------------------------------------------
# Main bench and tests
# ------------------------------------------------------------------------------

install:
	.ci/install

powerup: install layout
	$(SIGNOFF) sim signoff/por.toml powerup --corner tt -j $(JOBS)

test: install
	$(MAKE) unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHERS  := $(filter-out signoff/por.toml,$(CONFIGS))

# The whole reset's runs take most of the time, so the other configurations
# run beside them on two more workers; its own output follows theirs. JOBS
# is half the cores: with a run on every core of an eight-core machine each
# ngspice run took 2.5 times the CPU time that it takes alone, against 1.1
# times with four at once.
signoff:
	mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/por.toml -j $(JOBS) > build/signoff_por.log 2>&1 & whole=$$!; \
	for config in $(OTHERS); do $(SIGNOFF) run $$config -j 2 || status=1; done; \
	wait $$whole || status=1; cat build/signoff_por.log; exit $$status

# ------------------------------------------------------------------------------
# Drawn blocks and top level, their own rule checks and the picture
# ------------------------------------------------------------------------------

LAYOUT_SCRIPTS := $(filter-out layout/rules.py layout/plot.py,$(wildcard layout/*.py))
GDS            := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))
CORE_GDS       := build/gds/por_core.gds
BLOCK_GDS      := $(filter-out build/gds/por.gds,$(GDS))

.PHONY: layout rules

layout: $(GDS)

build/gds/%.gds: layout/%.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

# the top level reads the drawn blocks
build/gds/por.gds: $(BLOCK_GDS)

rules: $(GDS)
	set -e; for gds in $(GDS); do $(PYTHON) layout/rules.py $$gds; done

signoff: layout rules

# committed pictures, made from the GDS by layout/plot.py
doc/por_core_layout.png: $(CORE_GDS) layout/plot.py
	$(PYTHON) layout/plot.py $(CORE_GDS) $@

doc/por_layout.png: build/gds/por.gds layout/plot.py
	$(PYTHON) layout/plot.py build/gds/por.gds $@

# ------------------------------------------------------------------------------
# Block runs, one folder per corner
# ------------------------------------------------------------------------------

# the simulator options of the sign-off runs, so that block runs match them
SPICE_OPTIONS := $(shell sed -n 's/^options *= *"\(.*\)"/\1/p' signoff/por.toml)

build/blocks/%/corner.inc: signoff/por.toml
	test -n "$(SPICE_OPTIONS)" || { echo "no [spice] options in signoff/por.toml" >&2; exit 1; }
	mkdir -p $(@D)
	set -- $(corner_$*); \
	printf '%s\n' ".lib $(MODELS)/cornerMOSlv.lib $$1" ".lib $(MODELS)/cornerRES.lib $$2" \
	  ".lib $(MODELS)/cornerCAP.lib $$3" ".lib $(MODELS)/cornerDIO.lib $$4" \
	  ".temp $$5" ".param vdd=$$6" ".option $(SPICE_OPTIONS)" > $@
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

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, run once outside CI
# ------------------------------------------------------------------------------

# slow and cold, fast and hot at low supply, passives against transistors,
# NMOS and PMOS moved apart at both temperatures
corner_fast_hot_low := mos_ff res_bcs cap_bcs dio_ff 70 1.08
corner_ss_bcs_cold  := mos_ss res_bcs cap_bcs dio_ss 0  1.08
corner_ss_bcs_hot   := mos_ss res_bcs cap_bcs dio_ss 70 1.08
corner_ff_wcs_cold  := mos_ff res_wcs cap_wcs dio_ff 0  1.32
corner_ff_wcs_hot   := mos_ff res_wcs cap_wcs dio_ff 70 1.32
corner_sf_cold      := mos_sf res_typ cap_typ dio_tt 0  1.08
corner_sf_hot       := mos_sf res_typ cap_typ dio_tt 70 1.32
corner_fs_cold      := mos_fs res_typ cap_typ dio_tt 0  1.08
corner_fs_hot       := mos_fs res_typ cap_typ dio_tt 70 1.32

CROSSINGS      := slow_cold fast_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold \
                  ff_wcs_hot sf_cold sf_hot fs_cold fs_hot
CROSSING_DECKS := bench/blocks/bias_current.sp bench/blocks/delay_leak.sp \
                  bench/blocks/bod_trip.sp

.PHONY: crossings

crossings: $(foreach corner,$(CROSSINGS),build/blocks/$(corner)/corner.inc)
	$(call run_decks,$(CROSSINGS),$(CROSSING_DECKS))

# ------------------------------------------------------------------------------
# Datasheet runs on the schematic, outside CI; tables in build/datasheet
# ------------------------------------------------------------------------------

DATASHEET_CORNERS := $(CORNERS) ff_wcs_cold ff_wcs_hot
DATASHEET_INCS    := $(foreach corner,$(DATASHEET_CORNERS),build/blocks/$(corner)/corner.inc)
DATASHEET_INPUTS  := $(DATASHEET_INCS) $(wildcard bench/datasheet/*.sp bench/datasheet/*.py) \
                     bench/measure.py $(wildcard spice/*.spice)
empty             :=
space             := $(empty) $(empty)
comma             := ,

.PHONY: characterise

characterise: build/datasheet/summary.txt build/datasheet/iq.log

build/datasheet/summary.txt: $(DATASHEET_INPUTS)
	$(PYTHON) bench/datasheet/characterise.py --jobs 3 loop response hold dips widths

# supply current after release at every corner, from the sign-off bench and
# the extracted core. The row's 3 uA holds at tt alone, so a corner over it is
# printed as missed and recorded; any other failure stops the target.
build/datasheet/iq.log: $(CORE_GDS) bench/iq.sp $(wildcard spice/*.spice)
	mkdir -p $(@D)
	$(SIGNOFF) sim signoff/por.toml iq --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --out build/datasheet/iq -j 3 > $@.new 2>&1 || grep -q "^row quiescent_current, missed" $@.new
	test $$(grep -c "^iq .*supply_ua=" $@.new) -eq $(words $(CORNERS))
	mv $@.new $@
	grep "^iq " $@

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI; matplotlib is installed here for this target
# ------------------------------------------------------------------------------

PYLIB        := build/pylib
PLOT_POWERUP := build/plots/powerup

.PHONY: plots

$(PYLIB)/matplotlib/__init__.py:
	$(PYTHON) -m pip install --target $(PYLIB) matplotlib

# the power-up bench of the sign-off at every corner and ramp, extracted core
$(PLOT_POWERUP)/spec/values.csv: $(CORE_GDS)
	$(SIGNOFF) sim signoff/por.toml powerup --out $(PLOT_POWERUP) -j 3

plots: $(PYLIB)/matplotlib/__init__.py $(PLOT_POWERUP)/spec/values.csv build/datasheet/summary.txt \
       $(CORE_GDS)
	PYTHONPATH=$(PYLIB) $(PYTHON) doc/plots.py

# ------------------------------------------------------------------------------
# Kept runs that stop in ngspice at a looser trtol and run through at the
# configurations' trtol=0.02, outside CI (design notes, sections 7 and 17)
# ------------------------------------------------------------------------------

.PHONY: solver-stop

SOLVER_DIR := build/blocks/slow_cold

solver-stop: $(SOLVER_DIR)/corner.inc
	cd $(SOLVER_DIR) && $(NGSPICE) -b $(CURDIR)/tests/cases/solver_stop.sp > solver_stop.log 2>&1 || true
	grep -i "timestep too small" $(SOLVER_DIR)/solver_stop.log
	sed 's/^\.option seed=10 /.option seed=10 trtol=0.02 /' tests/cases/solver_stop.sp > $(SOLVER_DIR)/solver_fixed.sp
	cd $(SOLVER_DIR) && $(NGSPICE) -b solver_fixed.sp > solver_fixed.log 2>&1
	! grep -i "timestep too small" $(SOLVER_DIR)/solver_fixed.log
	grep "^delay_ms" $(SOLVER_DIR)/solver_fixed.log
	cd $(SOLVER_DIR) && $(NGSPICE) -b $(CURDIR)/tests/cases/solver_stop_powerup.sp > solver_stop_powerup.log 2>&1 || true
	grep -i "timestep too small" $(SOLVER_DIR)/solver_stop_powerup.log
	sed 's/trtol=0\.05/trtol=0.02/' tests/cases/solver_stop_powerup.sp > $(SOLVER_DIR)/solver_fixed_powerup.sp
	cd $(SOLVER_DIR) && $(NGSPICE) -b solver_fixed_powerup.sp > solver_fixed_powerup.log 2>&1
	! grep -i "timestep too small" $(SOLVER_DIR)/solver_fixed_powerup.log

# ------------------------------------------------------------------------------
# Model records too long for CI: reset width against ramps from 1 us to 1 s,
# against dip depth and length, with the tt parameters and with the fits of
# MODEL_CORNERS that an earlier `signoff sim signoff/por.toml model` left
# ------------------------------------------------------------------------------

MODEL_CORNERS ?= slow_cold fast_hot
MODEL_FITS     = $(foreach corner,$(MODEL_CORNERS),$(addprefix $(corner)=,$(firstword \
                 $(wildcard build/signoff/*/spec/model/$(corner)/por_parameters.svh))))

model-records: install
	$(PYTHON) model/records.py build/model/records.txt $(MODEL_FITS)

clean:
	rm -rf build
