# Kinvec build and sign-off

# Cells with a layout generator, and cells drawn so far as schematics only
LAID_OUT := guard_ring diffpair vga_unit unit_array resistor_quad mim_array ppf vga summing_load quadrant_switch bias damp
SCHEMATIC_ONLY := phase_shifter
# Cells that the structure check reads; it refuses a layout without MOS fingers, resistor legs or MIM units
STRUCTURED := guard_ring diffpair vga_unit unit_array resistor_quad mim_array ppf vga quadrant_switch bias damp
CELLS ?= $(LAID_OUT) $(SCHEMATIC_ONLY)
KINVEC_KIT ?= ihp-sg13g2
PYTHON ?= python3
KLAYOUT ?= klayout
XSCHEM ?= xschem
SIGNOFF ?= signoff
BUILD := build

KIT := $(PDK_ROOT)/$(KINVEC_KIT)
LIBRARY := $(wildcard kinvec/*.py kinvec/primitives/*.py layout/__init__.py)
DRAWINGS := $(wildcard xschem/*.sch xschem/*.sym)

export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export KLAYOUT_PYTHONPATH := $(CURDIR)

.PHONY: all netlist layout check check-schematics test pytest signoff ppf-study ppf-caps characterise constellation vga-cost standin clean
.DELETE_ON_ERROR:

all: netlist layout

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

layout: $(patsubst %,$(BUILD)/gds/%.gds,$(filter-out $(SCHEMATIC_ONLY),$(CELLS)))

# Netlist each schematic with the kit's xschemrc; xschem wants a .xschem folder in HOME.
# The xschemrc reads the kit from PDK, and finds the project's own symbols only
# through XSCHEM_USER_LIBRARY_PATH, so both are set here. A netlist holds the
# subcircuits below its cell, so it depends on every schematic and symbol.
$(BUILD)/netlist/%.spice: xschem/%.sch $(DRAWINGS)
	@test -d "$(KIT)" || { echo "kit $(KINVEC_KIT) is not installed under PDK_ROOT='$(PDK_ROOT)'"; exit 1; }
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	PDK=$(KINVEC_KIT) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem $(XSCHEM) -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -i "is missing" $@ || { echo "xschem found no symbol for the lines above in $*"; rm -f $@; exit 1; }

# Draw each layout from its generator, with sizes read from the netlist. The kit's PCell
# library writes preprocessed modules under fixed names in the temporary folder and deletes
# them after use, so two generators running at once (parallel fault builds) can lose each
# other's files; each run gets a temporary folder of its own.
$(BUILD)/gds/%.gds: layout/%.py $(BUILD)/netlist/%.spice $(LIBRARY)
	@mkdir -p $(@D) $(BUILD)/tmp/$*
	TMPDIR=$(CURDIR)/$(BUILD)/tmp/$* KINVEC_KIT=$(KINVEC_KIT) $(KLAYOUT) -zz -r $< -rd netlist=$(BUILD)/netlist/$*.spice -rd gds=$@
	@test -s $@ || { echo "the generator wrote no layout for $*"; exit 1; }

# The VGA draws its units and its input network with their own generators
$(BUILD)/gds/vga.gds: layout/vga_unit.py layout/vga_input.py

# The PPF draws its four branches with a generator of their own
$(BUILD)/gds/ppf.gds: layout/ppf_branch.py

# The quadrant switch draws its strips with the PPF branch's strip generator
$(BUILD)/gds/quadrant_switch.gds: layout/ppf_branch.py

# The DAMP draws its trim row with a generator of its own, from the PPF branch's strips
$(BUILD)/gds/damp.gds: layout/damp_trim.py layout/ppf_branch.py

check: check-schematics layout
	$(PYTHON) -m kinvec.checks.structure $(patsubst %,$(BUILD)/gds/%.gds,$(filter $(STRUCTURED),$(CELLS)))
	$(PYTHON) -m kinvec.checks.latchup $(patsubst %,$(BUILD)/gds/%.gds,$(filter-out $(SCHEMATIC_ONLY),$(CELLS)))

# Refuse m= on instances of own subcircuits, which the netlist would lose,
# in the schematics and in the bench decks
check-schematics:
	$(PYTHON) -m kinvec.checks.multiplicity $(wildcard xschem/*.sch benches/*.sp)

pytest:
	$(PYTHON) -m pytest -rxX tests

# Studies outside CI; each writes its report in doc/
ppf-study: $(BUILD)/netlist/phase_shifter.spice
	$(PYTHON) benches/ppf_study.py

characterise: $(BUILD)/netlist/phase_shifter.spice
	$(PYTHON) benches/characterise.py

# Every state at every corner, with the plot and the impedance of every VGA code
constellation: $(BUILD)/netlist/phase_shifter.spice $(BUILD)/netlist/vga_unit.spice
	$(PYTHON) benches/constellation_full.py

# Extracted capacitance of every PPF branch node
ppf-caps: all
	$(PYTHON) benches/ppf_caps.py

# Time of one op and one AC point on the extracted VGA, with each solver
vga-cost: all
	$(PYTHON) benches/vga_cost.py

# The block with laid-out cells replaced by their extractions from the last signoff run;
# CELLS names them, and without it every laid-out cell of the signal path stands in
STANDIN := ppf vga summing_load quadrant_switch bias damp
standin: $(BUILD)/netlist/phase_shifter.spice
	$(PYTHON) benches/standin.py $(if $(filter command line,$(origin CELLS)),$(CELLS),$(STANDIN))

signoff: all
	$(SIGNOFF) run signoff/phase_shifter.toml

test: all check pytest signoff

clean:
	rm -rf $(BUILD)
