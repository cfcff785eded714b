PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
CONFIG := signoff/etalon.toml
CELLS := $(basename $(notdir $(wildcard xschem/et_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RUNS := build/signoff

.PHONY: all netlists loop tuning test logic flow layout picture ratio coldstart clean

# TYPICAL LOOP AND ITS PLOT
all: loop

loop: layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -m etalon.plots lock doc/lock.png 1.8 \
	  "from 0.7 T=$(RUNS)/etalon.sim.loop/spec/loop/tt/loop_70.txt" \
	  "from 1.3 T=$(RUNS)/etalon.sim.loop/spec/loop/tt/loop_130.txt"

# LINE SWEEP AT EVERY CORNER
tuning: layout
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) line --corner $$corner --samples 0 || exit 1; \
	  cp $(RUNS)/etalon.sim.line/spec/line/$$corner/line_sweep.txt build/line_sweep_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m etalon.plots tuning doc/tuning.png \
	  tt=build/line_sweep_tt.txt ss=build/line_sweep_ss.txt ff=build/line_sweep_ff.txt

test: netlists
	$(PYTHON) -m pytest -q tests

# LOGIC AROUND THE LOOP MODEL
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# LOGIC THROUGH THE OPENROAD FLOW
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# LINE LAYOUT AND ITS EXTRACTION
layout: netlists
	PYTHON=$(PYTHON) layout/check.sh

picture: layout
	$${PYTHON_EXE:-python3} layout/picture.py build/layout/et_line.gds doc/line_layout.png

# COLD START AT 600 MHZ AT SS WITH ET_CTRL CO-SIMULATED
coldstart: layout
	$(SIGNOFF) sim benches/coldstart/coldstart.toml coldstart --corner ss

# EXTRACTED AGAINST SCHEMATIC STAGE DELAY AT TT, SS AND FF
ratio: layout
	$(PYTHON) -m etalon.ratio_bench --parallel 2

# NETLISTS FROM XSCHEM
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; exit 1; }

clean:
	rm -rf build
