# amitrimref: netlists, simulation, trim and tests

PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

vpath %.sch cells/refcore cells/buffer cells/ladder
SCHEMATICS := $(wildcard cells/*/*.sch)
NETLISTS := $(addprefix build/netlist/,$(notdir $(SCHEMATICS:.sch=.spice)))

.PHONY: netlist
netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and undo in memory when several run at once
build/netlist/%.spice: %.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# regular netlists and sheets, typed out by their scripts
.PHONY: ladder sheets
ladder:
	$(PYTHON) cells/ladder/ladder_gen.py

sheets:
	$(PYTHON) cells/refcore/refcore_sheets.py

# the macro at one corner, after the production trim
.PHONY: sim trim trim-tester
sim: netlist
	$(PYTHON) -m amitrim.cli sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

trim: netlist
	$(PYTHON) -m amitrim.cli trim --corner $(CORNER)

trim-tester:
	@test -n "$(CSV)" || { echo "usage: make trim-tester CSV=readings.csv" >&2; exit 2; }
	$(PYTHON) -m amitrim.cli trim-tester --csv $(CSV)

# tests of the project's own code, then the whole sign-off on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff
test: pytest signoff

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# parts of the flow that are not built yet (listed in signoff/pending)
.PHONY: pex model yield datasheet
pex model yield datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

.PHONY: clean
clean:
	rm -rf build
