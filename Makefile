# ------------------------------------------------------------------
# Makefile  netlists, layout, sign-off and tests of Thimo
# ------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

CELLS     = charge_mirror bias_reference threshold_resistor timing_cap comparator \
            reset_latch toggle osc
LAID_OUT  = charge_mirror bias_reference threshold_resistor timing_cap comparator
NETLISTS  = $(CELLS:%=build/netlists/%.spice)
LAYOUTS   = $(LAID_OUT:%=build/gds/%.gds)
SOURCES   = $(wildcard thimo/*.py thimo/layout/*.py)
DEVICES   = pfet_g5v0d10v5 nfet_g5v0d10v5
FITS      = $(DEVICES:%=build/fit/%_tt.toml)

.PHONY: all netlists schematics layout fit size signoff pytest test clean

all: netlists layout

# ------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------

# Schematics are typed out from the placement into build/ and compared
# with the committed ones by the sign-off run.
schematics: build/xschem/charge_mirror.sch

build/xschem/charge_mirror.sch: xschem/make_charge_mirror.py layout/placement.yaml
	mkdir -p $(@D)
	$(PYTHON) xschem/make_charge_mirror.py --output $@

netlists: $(NETLISTS)

# The top cell's netlist carries every cell below it, so it is remade
# whenever any schematic changes.
build/netlists/osc.spice: $(wildcard xschem/*.sch xschem/*.sym)

build/netlists/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	test -s $@

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

layout: $(LAYOUTS)

# The passive cells and the row-placed cells take every size from their
# netlists.
$(LAYOUTS) &: layout/placement.yaml layout/cells.yaml $(SOURCES) \
              build/netlists/threshold_resistor.spice build/netlists/timing_cap.spice \
              build/netlists/comparator.spice build/netlists/bias_reference.spice
	$(PYTHON) -m thimo.cli layout layout/placement.yaml --out build/gds --netlists build/netlists \
	    --cells layout/cells.yaml

# ------------------------------------------------------------------
# Mismatch fits
# ------------------------------------------------------------------

# The fits are rebuilt into build/fit/ and compared with the committed
# ones in fits/ by the tests; copy them over after a change that moves them.
fit: $(FITS)

build/fit/%_tt.toml: thimo/fit.py thimo/kit.py thimo/mismatch.py
	$(PYTHON) -m thimo.cli fit --device $* --runs 40 --seed 7 --corner tt --out build/fit

# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

# Writes committed sources (schematic sizes and the placement), so it is
# run by hand after a change to the design file or the fits, never by CI.
size:
	$(PYTHON) -m thimo.cli size designs/osc.yaml

# ------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------

signoff: netlists schematics layout
	signoff run signoff/osc.toml

pytest: netlists schematics layout fit
	$(PYTHON) -m pytest -q -rxX --durations=15 tests

# With -j2 pytest runs beside the sign-off, because it keeps one core busy
# for most of its run and CI has two.
test: pytest signoff

clean:
	rm -rf build
