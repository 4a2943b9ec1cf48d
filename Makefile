XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(LEAVES)))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlist test stage check trim duty crossed layout extracted clean
all: netlist

setup:
	bash .ci/setup

netlist: $(NETLISTS)

# xschem comments out the top-level .subckt lines; they are restored here
# a hierarchical leaf embeds its children, so any sheet change remakes every netlist
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o build/spice -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/spice/$*.raw.spice > $@
	rm -f build/spice/$*.raw.spice
	grep -q '^\.subckt $* ' $@

test:
	tclsh tests/all.tcl

# the stage at typical: the whole-stage function bench
stage: netlist
	signoff sim signoff/stage.toml function --corner tt

check: netlist layout test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# trim codes of each process corner and mismatch sample, found by replay on transistors;
# the table is committed and the trim bench refuses codes found on other netlists
trim: netlist
	tclsh benches/trim_table.tcl

# leakage at typical with the trimmed codes and the clock at 48%, 50% and 52% duty
duty: netlist
	signoff sim signoff/stage.toml duty --corner tt

# each block's shortest bench at the crossed corners, judged on the crossed rows, outside CI
crossed: netlist layout
	signoff run signoff/crossed/crossed.toml

# the residue path drawn in Magic; Magic leaves EXTBlock out of the GDS, so it is added after
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the residue path signs off on the merged extraction, so drawing includes it
layout: extracted

build/layout/bias.gds: layout/residue_path.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/lattice.gds build/layout/subtractor.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/residue_path.tcl > build/layout/magic.log 2>&1
	@grep '^drawn' build/layout/magic.log
	@grep -q '^drawn bias' build/layout/magic.log || { grep -i error build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/lattice.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/subtractor.gds
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's extraction with parallel fingers, capacitor units and series resistor segments
# merged (layout/merge_fingers.py), which the residue path signs off on and the summer_loop
# bench simulates
extracted: build/extracted/lattice.merged.spice build/extracted/subtractor.merged.spice \
    build/extracted/bias.merged.spice

build/extracted/%.merged.spice: build/layout/bias.gds layout/merge_fingers.py
	signoff extract -D merged= signoff/residue_path.toml $*
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/$*.spice $@

# the picture in doc/
doc/layout.png: build/layout/bias.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/lattice.gds build/layout/subtractor.gds build/layout/bias.gds $@

clean:
	rm -rf build
