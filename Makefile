CELLS := astgate_schmitt astgate_pdctl astgate_predrv astgate_nog astgate_out
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/astgate.toml

.PHONY: all netlist tt pytest check signoff rules clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and drops runs started together
# unless undo is kept in memory
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --netlist_path build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt for $*, see build/netlist/$*.log" >&2; rm -f $@; exit 1; }

tt: netlist
	signoff sim $(CONFIG) switching --corner tt --samples 0

pytest:
	python3 -m pytest -q tests

# a failed signoff run still prints the pending list before the verdict gates
check: netlist pytest
	signoff run $(CONFIG) | tee build/signoff.log; \
	echo "pending (signoff/pending):"; cat signoff/pending; \
	verdict=$$(tail -n 1 build/signoff.log); echo "verdict: $$verdict"; \
	echo "$$verdict" | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

signoff: netlist
	signoff run $(CONFIG)

rules: build/layout/astgate_core.gds
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/wide_metal_space.py $<

clean:
	rm -rf build spec
