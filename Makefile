# konvernier: build and checks.
#   make            netlist the xschem leaf cells into build/xschem/
#   make convert    the conversion at typical: lock, then the 12-event sweep (prints intervals and codes)
#   make check      the README's test command: the measurement-script tests (CI runs signoff itself)
#   make lock-tt / range-tt / cp-tt   one bench at typical, while designing
#   make review     the design-review runs (review-o1 ... review-l4), whole circuit at typical
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := delay_cell delay_bias bias_mirror charge_pump cp_buffer arbiter out_buffer \
         gate_inv gate_nand2 gate_nand2s gate_nand3 gate_nor2 gate_nor2s gate_latch gate_saflop \
         gate_tg gate_pfdflop gate_dffr
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIG := signoff/konvernier.toml

all: $(NETLISTS) layout

# the drawn Vernier line and its unit (Magic) into build/layout/
layout:
	$(MAKE) -C layout

# the DLL lines' estimated wire loads, from the drawn line's extraction (a generated file, committed)
wire-loads: layout
	signoff extract signoff/vernier_line.toml delay_cell vernier_line
	$(PYTHON) tools/wire_loads.py --spice > spice/dll_wire_loads.spice

# the layout's picture in docs/ (generated, committed with its generator)
layout-png: layout
	$$PYTHON_EXE docs/vernier_line_png.py

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem --rcfile $(XSCHEMRC) -n -s -q -x -l $(CURDIR)/build/xschem/$*.xlog -o $(CURDIR)/build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*; see build/xschem/$*.log"; exit 1; }

convert: all
	signoff sim $(CONFIG) convert --corner tt --samples 0
	@echo "-- the 12 events (t from the TZ edge; v, CODE, BORROW, ERR by the code equation):"
	@grep -E '^event ' build/signoff/konvernier.sim.convert/spec/convert/tt/command.log

lock-tt range-tt cp-tt cell-tt: all
	signoff sim $(CONFIG) $(@:-tt=) --corner tt --samples 0

# design-review runs of the whole circuit at typical (minutes each); results recorded in docs/review.md
review-lock: all
	set -o pipefail; $(PYTHON) tools/review.py lock | tee build/review-lock.txt
review-o1 review-o5 review-l2 review-l3 review-l4: all
	@test -f build/review/lock/lock.json || $(MAKE) review-lock
	set -o pipefail; $(PYTHON) tools/review.py $(@:review-%=%) | tee build/$@.txt
review: review-o1 review-o5 review-l2 review-l3 review-l4

check:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

.PHONY: all layout wire-loads layout-png convert check clean lock-tt range-tt cp-tt cell-tt review review-lock review-o1 review-o5 review-l2 review-l3 review-l4
