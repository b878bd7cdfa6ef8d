# amitrimref: netlists, simulation, trim and tests

PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
PASSIVES ?=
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

# regular netlists, typed out by their scripts
.PHONY: ladder
ladder:
	$(PYTHON) cells/ladder/ladder_gen.py

# the macro at one corner, after the production trim
.PHONY: sim trim trim-tester
sim: netlist
	$(PYTHON) -m amitrim.cli sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) $(if $(PASSIVES),--passives $(PASSIVES))

trim: netlist
	$(PYTHON) -m amitrim.cli trim --corner $(CORNER) $(if $(PASSIVES),--passives $(PASSIVES))

# each block's shortest deck and the trimmed macro at the crossings of the ranges, outside CI
JOBS ?= 2
.PHONY: crossings
crossings: extracted
	$(PYTHON) -m amitrim.crossings -j $(JOBS) --output $(CURDIR)/doc/crossings.md

trim-tester:
	@test -n "$(CSV)" || { echo "usage: make trim-tester CSV=readings.csv" >&2; exit 2; }
	$(PYTHON) -m amitrim.cli trim-tester --csv $(CSV)

# tests of the project's own code, then the whole sign-off on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
run_each = for config in $(1); do echo "signoff run $$config"; signoff run $$config || exit 1; done

.PHONY: test pytest signoff
test: pytest signoff

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout osdi
	@$(call run_each,$(CONFIGS))

# the drawn blocks, then the top that places them: Magic writes the GDS that sign-off judges
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: layout pex
layout: $(addprefix layout-,$(DRAWN))

layout-amitrimref: $(addprefix layout-,$(filter-out amitrimref,$(DRAWN)))

layout-%:
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log >&2; exit 1; }
	@test -s build/layout/$*.gds || { tail -20 build/layout/$*.log >&2; \
		echo "Magic wrote no build/layout/$*.gds" >&2; exit 1; }
	@grep "^$*:" build/layout/$*.log

# DRC, LVS, extraction and each drawn block's own row, then the macro on the extracted blocks
DRAWN_CONFIGS := $(addprefix signoff/,$(addsuffix .toml,refcore buffer ladder macro))

pex: netlist layout
	@$(call run_each,$(DRAWN_CONFIGS))
	signoff sim signoff/amitrimref.toml trim --corner tt --samples 0

# the drawn blocks as the sign-off simulates them, for runs outside signoff
.PHONY: extracted
extracted: netlist layout
	signoff extract signoff/amitrimref.toml refcore buffer ladder

# the Verilog-A model, compiled to OSDI for ngspice
.PHONY: osdi
osdi: build/model/amitrimref.osdi

build/model/amitrimref.osdi: model/amitrimref.va
	@command -v openvaf >/dev/null || { echo "make osdi: openvaf is not installed" >&2; exit 1; }
	@mkdir -p $(@D)
	openvaf -o $@ $<

# the model's parameters from block simulations at each corner, then trim yield and the datasheet on it
.PHONY: model yield datasheet
model: extracted osdi
	$(PYTHON) -m amitrim.model

yield: extracted osdi
	$(PYTHON) -m amitrim.yields

datasheet: extracted
	$(PYTHON) -m amitrim.datasheet

.PHONY: clean
clean:
	rm -rf build
