# ------------------------------------------------------------------
# Makefile  netlists, layout, sign-off and tests of Thimo
# ------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

CELLS     = charge_mirror
NETLISTS  = $(CELLS:%=build/netlists/%.spice)
LAYOUTS   = $(CELLS:%=build/gds/%.gds)
SOURCES   = $(wildcard thimo/*.py thimo/layout/*.py)

.PHONY: all netlists schematics layout signoff test clean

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

build/netlists/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	test -s $@

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/placement.yaml $(SOURCES)
	$(PYTHON) -m thimo.cli layout layout/placement.yaml --out build/gds

# ------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------

signoff: netlists schematics layout
	signoff run signoff/osc.toml

test: netlists schematics layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/osc.toml

clean:
	rm -rf build
