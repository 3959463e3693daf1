# ERIPA build and benches

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := eripa_bias eripa_ota eripa_rect eripa_hold eripa_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/eripa.toml
CORNER ?= tt_1v80_27C
PYTHON ?= python3

.PHONY: all netlist layout detector test signoff sim mismatch crossings clean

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

# LAYOUT
# Each script draws one block with the kit's generators and writes build/gds/CELL.gds.
# Magic runs in its own folder, so no .mag file of an earlier run is loaded again, and
# the script writes the GDS named in $GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/eripa_*.tcl))
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "$< wrote no $@, see build/layout/$*/magic.log" >&2; exit 1; }

# plots for the datasheet, committed
doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON_KLAYOUT) layout/plot.py $< $@

# MAIN JOB: the detector at typical, output against input amplitude
detector: netlist layout
	signoff sim $(CONFIG) transfer --corner $(CORNER)

# ONE BENCH AT ONE CORNER (make sim BENCH=ripple)
sim: netlist layout
	@test -n "$(BENCH)" || { echo "set BENCH=name" >&2; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlist
	$(PYTHON) -m pytest -q tests

# The drawn blocks' own configurations first (DRC, LVS, their own row), then the detector.
# Every configuration runs even when an earlier one fails; the target fails if any did.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/eripa_*.toml)) $(CONFIG)
SIGNOFF_JOBS ?= $(shell nproc)

signoff: netlist layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

# RUNS KEPT OUTSIDE CI
# Their records go to doc/, failures included.
MISMATCH_SEEDS := 50
CROSSINGS := ss_1v62_125C ff_1v62_125C ff_1v98_m40C sf_1v80_27C fs_1v80_27C \
  tt_1v80_27C_rc_high tt_1v80_27C_rc_low
SHORTEST := bias ota rect hold holdloop ctrl
JOBS ?= 4

mismatch: netlist layout
	signoff sim $(CONFIG) ripple --corner tt_1v80_27C --samples $(MISMATCH_SEEDS) -j $(JOBS) \
	  --out build/signoff/mismatch > build/signoff/mismatch.log 2>&1 || true
	$(PYTHON) -m eripa.records mismatch build/signoff/mismatch/spec/values.csv ripple_mismatch \
	  $(MISMATCH_SEEDS) doc/mismatch.rst "make mismatch"

# A bench that misses a row exits non-zero; the record keeps its table all the same.
crossings: netlist layout
	@rm -rf build/signoff/crossings && mkdir -p build/signoff/crossings
	for corner in $(CROSSINGS); do for bench in $(SHORTEST); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/signoff/crossings/$${0}_$$1 > build/signoff/crossings/$${0}_$$1.log 2>&1 || true'
	$(PYTHON) -m eripa.records crossings doc/crossings.rst "make crossings" \
	  $(foreach corner,$(CROSSINGS),$(foreach bench,$(SHORTEST),build/signoff/crossings/$(bench)_$(corner)))

clean:
	rm -rf build
