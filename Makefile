# ----------------------------------------------------------------------
# Makefile  Front door of dapsize
# ----------------------------------------------------------------------

PYTHON    ?= python3
VENV      := .venv
PY        := $(VENV)/bin/python

# kit
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error no IHP SG13G2 kit at $(PDK_ROOT)/ihp-sg13g2 (PDK_ROOT=$(PDK_ROOT)))
endif
export PDK_ROOT
export PDK := ihp-sg13g2

# cells and their sources
CELLS     := qvco_core ilfd_core tank_spiral
SIZING    := $(foreach c,$(CELLS),cells/$(c)/sizing.json)
TEMPLATES := $(wildcard dapsize/templates/*.j2)
GDS       := build/gds/qvco_core.gds build/gds/tank_spiral.gds

.PHONY: all venv netlist gds extract gmid varactor predict table plots test signoff budget clean

all: netlist gds gmid varactor table predict

# Python environment
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# committed schematics and budget decks
netlist: $(VENV)/.installed
	$(PY) -m dapsize netlist

# layout
build/gds/%.gds: $(VENV)/.installed cells/%/sizing.json $(wildcard dapsize/layout/*.py) $(wildcard tech/sg13g2/*)
	$(PY) -m dapsize.layout $*

gds: $(GDS)

# sizing table
table: $(VENV)/.installed
	$(PY) -m dapsize table

# gm/ID tables of the kit's LV MOS
GMID_KIT := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/,models/cornerMOSlv.lib models/sg13g2_moslv_mod.lib models/sg13g2_moslv_parm.lib osdi/psp103.osdi)

build/gmid/.swept: $(VENV)/.installed dapsize/gmid.py dapsize/templates/gmid_sweep.sp.j2 $(GMID_KIT)
	$(PY) -m dapsize.gmid sweep --out build/gmid
	touch $@

gmid: build/gmid/.swept

# C and Q tables of the tank varactor, sg13_lv_pmos; the module imports gmid's kit and ngspice helpers
build/varactor/.swept: $(VENV)/.installed dapsize/varactor.py dapsize/gmid.py dapsize/templates/varactor_sweep.sp.j2 $(GMID_KIT)
	$(PY) -m dapsize.varactor sweep --out build/varactor
	touch $@

varactor: build/varactor/.swept

# predicted figures of the committed sizing at each corner
predict: build/gmid/.swept build/varactor/.swept
	$(PY) -m dapsize predict

# committed plots, each naming its generator
plots: build/gmid/.swept
	$(PY) -m dapsize.gmid plot
	$(PY) -m dapsize spiral --kind inductor2 --w 4 --s 2.1 --d 45 --nr 2 --plot doc/spiral.png

# scratch render for the rebuilt check
build/netlist/.rendered: $(VENV)/.installed $(SIZING) $(TEMPLATES) dapsize/netlist.py dapsize/sizing.py
	$(PY) -m dapsize netlist --out build/netlist
	touch $@

# Never re-size and never rewrite a committed file in the tests, because
# signoff holds the committed netlists equal to the ones in build/netlist/.
test: build/netlist/.rendered gds extract build/extracted/qvco_core.spice build/extracted/qvco_core.drawn.spice gmid varactor
	$(PY) -m pytest -q
	signoff run signoff/ilfd.toml

# sign-off alone
signoff: build/netlist/.rendered gds extract
	signoff run signoff/ilfd.toml

# signoff's extraction
build/extracted/qvco_core.spice: build/gds/qvco_core.gds cells/qvco_core/qvco_core.spice signoff/ilfd.toml
	signoff extract signoff/ilfd.toml qvco_core

# signoff's extraction with every resistance shorted, for the budget's capacitance-only deck
build/extracted/qvco_core.c.spice: build/extracted/qvco_core.spice dapsize/rfpath.py
	$(PY) -m dapsize.rfpath --shorted $@ $<

# signoff's extractions with each finger written as its drawn device's share
DRAWN_INPUTS := cells/qvco_core/qvco_core.spice dapsize/asdrawn.py dapsize/rfpath.py

build/extracted/qvco_core.drawn.spice: build/extracted/qvco_core.spice $(DRAWN_INPUTS)
	$(PY) -m dapsize.asdrawn -o $@ $< cells/qvco_core/qvco_core.spice

build/extracted/qvco_core.drawn.c.spice: build/extracted/qvco_core.c.spice $(DRAWN_INPUTS)
	$(PY) -m dapsize.asdrawn -o $@ $< cells/qvco_core/qvco_core.spice

# own extraction, spirals as model devices
build/extracted/tank_spiral.spice: build/gds/tank_spiral.gds cells/tank_spiral/tank_spiral.spice dapsize/extract.py dapsize/extract_spiral.tcl
	$(PY) -m dapsize.extract tank_spiral

extract: build/extracted/tank_spiral.spice

# Cost per simulated ns of the schematic and of each extracted form
# Run the decks one after the other, one ngspice thread each, so that no
# run loads another's timing.
BUDGET_VIEWS := schematic extracted shorted finger_extracted finger_shorted
BUDGET_CORES := build/extracted/qvco_core.spice build/extracted/qvco_core.c.spice \
                build/extracted/qvco_core.drawn.spice build/extracted/qvco_core.drawn.c.spice

budget: build/netlist/.rendered $(BUDGET_CORES)
	rm -rf build/budget && mkdir -p build/budget
	{ cat $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit; \
	  echo 'setcs sourcepath = ( $$sourcepath $(CURDIR) )'; } > build/budget/.spiceinit
	for view in $(BUDGET_VIEWS); do \
	  start=$$(date +%s.%N); \
	  ( cd build/budget && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/benches/budget_$$view.sp > $$view.log 2>&1 ) || \
	    { echo "budget: ngspice failed on benches/budget_$$view.sp, see build/budget/$$view.log" >&2; exit 1; }; \
	  end=$$(date +%s.%N); \
	  grep -E '^(f0_ghz|swing_[iq]_v) *=|Transient analysis time|Transient timepoints' build/budget/$$view.log | sed "s/^/$$view: /"; \
	  awk -v view=$$view '/^sim_ns *=/ { ns = $$3 } /Transient analysis time/ { s = $$NF } \
	    END { if (ns > 0 && s != "") printf "%s: seconds per simulated ns = %.2f\n", view, s / ns; \
	          else { printf "budget: no transient time or length in build/budget/%s.log\n", view > "/dev/stderr"; exit 1 } }' \
	    build/budget/$$view.log || exit 1; \
	  echo "$$view: wall seconds = $$(echo "$$end - $$start" | bc)"; \
	done

clean:
	rm -rf build
