CONFIG := signoff/lodtrim.toml
SIGNOFF := signoff
KIT := $(PDK_ROOT)/ihp-sg13g2
CORES ?= $(shell nproc)
MAGIC ?= magic
PYTHON_EXE ?= python3

.PHONY: all build gds typ corners mc crossings devices test selftest signoff layout rails clamp-curves model flow cal-yield schematic datasheet clean

all: build

# LOGIC IMAGE FOR CO-SIMULATION
build: build/lodtrim_cal.vvp

build/lodtrim_cal.vvp: rtl/lodtrim_cal_cosim.sv rtl/lodtrim_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# DRAWN TIA CORE
# Magic writes no EXTBlock over rppd, so extblock.py adds it to the raw GDS.
# The raw file is removed first, so a script that stops early leaves no GDS.
gds: build/layout/tia_core.gds

build/layout/tia_core.gds: layout/tia_core.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f build/layout/tia_core_raw.gds $@
	$(MAGIC) -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/tia_core.tcl \
	  </dev/null >build/layout/tia_core.log 2>&1
	@test -f build/layout/tia_core_raw.gds || { grep -i -A3 error build/layout/tia_core.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/tia_core_raw.gds $@

# CHANNEL RUNS
# Every bench simulates the extraction of the drawn core, so each run needs its GDS.
typ: build gds
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

corners: build gds
	$(SIGNOFF) sim -j $(CORES) $(CONFIG) channel --corner slow,fast

mc: build gds
	$(SIGNOFF) sim -j $(CORES) $(CONFIG) mc --corner tt,slow,fast

# CROSSINGS OF THE SPECIFICATION RANGES, OUTSIDE CI
crossings: build gds
	$(SIGNOFF) sim -j $(CORES) --out build/crossings bench/crossings.toml \
	  ac loop noise startup pulse overload overload_low psrr channel \
	  --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs,ff_cold_high,ss_hot_low,ss_hot_high
	tclsh tests/test_blocks.tcl --crossings

# DEVICE SWEEP, VT AND GM/ID AGAINST L
devices:
	@for corner in "slow ss -40 1.08" "tt tt 27 1.2" "fast ff 105 1.32"; do \
	  set -- $$corner; mkdir -p build/devices/$$1; \
	  cp $(KIT)/libs.tech/ngspice/.spiceinit build/devices/$$1/; \
	  printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vsup=%s\n' $$2 $$3 $$4 > build/devices/$$1/corner.inc; \
	  cp bench/devices.sp build/devices/$$1/; \
	  echo "corner $$1"; \
	  (cd build/devices/$$1 && PDK=ihp-sg13g2 ngspice -b devices.sp > run.log 2>&1) || exit 1; \
	  grep '^row\|^l \|^trip' build/devices/$$1/run.log || exit 1; \
	  if grep -q '^Error' build/devices/$$1/run.log; then echo "make devices: a measure failed at $$1"; exit 1; fi; \
	done

# CLAMP DEVICE CURVES, ONSET AND LEAKAGE AGAINST THE TRIP POINT, OUTSIDE CI
clamp-curves:
	@for corner in "slow ss -40 1.08 wcs" "tt tt 27 1.2 typ" "fast ff 105 1.32 bcs" \
	    "ss_hot_low ss 105 1.08 wcs" "ss_hot_high ss 105 1.32 wcs" "ff_hot_low ff 105 1.08 bcs"; do \
	  set -- $$corner; mkdir -p build/clamp_curves/$$1; \
	  cp $(KIT)/libs.tech/ngspice/.spiceinit build/clamp_curves/$$1/; \
	  printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vsup=%s\n.lib cornerRES.lib res_%s\n.lib cornerCAP.lib cap_%s\n' \
	    $$2 $$3 $$4 $$5 $$5 > build/clamp_curves/$$1/corner.inc; \
	  cp bench/clamp_curves.sp build/clamp_curves/$$1/; \
	  echo "corner $$1"; \
	  (cd build/clamp_curves/$$1 && PDK=ihp-sg13g2 ngspice -b clamp_curves.sp > run.log 2>&1) || exit 1; \
	  if grep -q '^Error' build/clamp_curves/$$1/run.log; then echo "make clamp-curves: a measure failed at $$1"; exit 1; fi; \
	  grep ' = ' build/clamp_curves/$$1/run.log || exit 1; \
	done

# TESTS
selftest: build
	tclsh tests/run.tcl

signoff: build gds
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run -j $(CORES) $$config || exit 1; \
	done

test: selftest signoff

# DRAWN CORE: DRC, LVS AND EXTRACTION, THEN THE CHANNEL'S BENCHES ON THE EXTRACTION
layout: build gds
	$(SIGNOFF) run -j $(CORES) signoff/tia_core.toml
	$(SIGNOFF) sim -j $(CORES) $(CONFIG) ac noise loop startup pulse channel --corner tt,slow,fast
	$(PYTHON_EXE) layout/plot_layout.py build/layout/tia_core.gds doc/tia_core_layout.png

# RAIL CURRENTS OF THE DRAWN CORE, OUTSIDE CI
# The channel run at fast, from a copy of its deck that saves the current of every
# header, footer and driver of the extraction, names taken from the same GDS.
rails: build gds
	$(SIGNOFF) extract --out build/rails/extract --to build/rails/extract $(CONFIG) tia_core
	tclsh layout/rail_currents.tcl --probes build/rails/extract/tia_core.spice bench/channel.sp build/rails/channel.sp
	$(SIGNOFF) sim -D channel_deck=build/rails/channel.sp --out build/rails/run $(CONFIG) channel --corner fast
	tclsh layout/rail_currents.tcl --run build/rails/run --drawn build/layout/tia_core_rails.txt --out doc/rail_currents.md

# MODEL FITTED FROM BLOCK RUNS AND COMPARED WITH THE TRANSISTORS
# The bench runs two ngspice at a time, so half the cores go to signoff's jobs.
model: build gds
	$(SIGNOFF) sim -j $$(( $(CORES) / 2 > 0 ? $(CORES) / 2 : 1 )) --out build/model $(CONFIG) model --corner tt,slow,fast

# CALIBRATION LOGIC THROUGH THE KIT'S OPENROAD FLOW, WORK TREE IN build/flow
flow:
	tclsh flow/lodtrim_cal.tcl && tclsh bench/flow_figures.tcl

# LONG CALIBRATION RECORDS ON THE MODEL, OUTSIDE CI
# Reads the fitted models and the mc samples that make test left in build/signoff/lodtrim.
cal-yield:
	tclsh bench/cal_yield.tcl --samples 2000 --jobs $(CORES)

# SCHEMATIC FIGURES, OUTSIDE CI
schematic: build gds
	$(SIGNOFF) sim -j $(CORES) --schematic --out build/schematic $(CONFIG) \
	  ac noise loop startup pulse channel --corner tt,slow,fast

# DATASHEET FROM THE LAST SIGN-OFF RUNS
# Run after make test, which leaves the sign-off reports in build/signoff.
datasheet:
	PYTHON_EXE=$(PYTHON_EXE) tclsh doc/datasheet.tcl

clean:
	rm -rf build
