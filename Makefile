# ERIPA build and benches

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := eripa_bias eripa_ota eripa_rect eripa_hold eripa_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/eripa.toml
CORNER ?= tt_1v80_27C
PYTHON ?= python3

.PHONY: all netlist detector test signoff sim mismatch crossings clean

all: netlist

# SCHEMATICS
netlist: $(NETLISTS)

# eripa_ctrl.sch and eripa_hold.sch are typed out by their scripts
xschem/eripa_%.sch: xschem/eripa_%.py xschem/typeout.py
	$(PYTHON) $<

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

# RUNS KEPT OUTSIDE CI
# Their records go to doc/, failures included.
MISMATCH_SEEDS := 50
CROSSINGS := ss_1v62_125C ff_1v62_125C ff_1v98_m40C sf_1v80_27C fs_1v80_27C \
  tt_1v80_27C_rc_high tt_1v80_27C_rc_low
SHORTEST := bias ota rect hold holdloop ctrl
JOBS ?= 4

mismatch: netlist
	signoff sim $(CONFIG) ripple --corner tt_1v80_27C --samples $(MISMATCH_SEEDS) -j $(JOBS) \
	  --out build/signoff/mismatch > build/signoff/mismatch.log 2>&1 || true
	$(PYTHON) -m eripa.records mismatch build/signoff/mismatch/spec/values.csv ripple_mismatch \
	  $(MISMATCH_SEEDS) doc/mismatch.rst "make mismatch"

# A bench that misses a row exits non-zero; the record keeps its table all the same.
crossings: netlist
	@rm -rf build/signoff/crossings && mkdir -p build/signoff/crossings
	for corner in $(CROSSINGS); do for bench in $(SHORTEST); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/signoff/crossings/$${0}_$$1 > build/signoff/crossings/$${0}_$$1.log 2>&1 || true'
	$(PYTHON) -m eripa.records crossings doc/crossings.rst "make crossings" \
	  $(foreach corner,$(CROSSINGS),$(foreach bench,$(SHORTEST),build/signoff/crossings/$(bench)_$(corner)))

clean:
	rm -rf build
