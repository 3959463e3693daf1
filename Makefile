# ERIPA build and benches

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := eripa_bias eripa_ota eripa_rect eripa_hold eripa_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/eripa.toml
CORNER ?= tt_1v80_27C
PYTHON ?= python3

.PHONY: all netlist detector test signoff sim clean

all: netlist

# SCHEMATICS
netlist: $(NETLISTS)

# eripa_hold.sch is typed out by its generator
xschem/eripa_hold.sch: xschem/eripa_hold.py
	$(PYTHON) xschem/eripa_hold.py

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/$*/.xschem
	HOME=$(CURDIR)/build/home/$* xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* missing or has no .subckt line" >&2; rm -f $@; exit 1; }

# MAIN JOB: the detector at typical, output against input amplitude
detector: netlist
	signoff sim $(CONFIG) transfer --corner $(CORNER)

# ONE BENCH AT ONE CORNER (make sim BENCH=ripple)
sim: netlist
	@test -n "$(BENCH)" || { echo "set BENCH=name" >&2; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
