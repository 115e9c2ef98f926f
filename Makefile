CELLS   := pufica_bias pufica_core pufica_fold pufica_out pufica_sel
NETLIST := build/netlist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG  := signoff/pufica.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES  := $(patsubst layout/%.tcl,%,$(wildcard layout/pufica_*.tcl))
DRAWN   := $(LEAVES) pufica
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3
PYTHON_EXE ?= python3
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low,ss_hot_bcs,ff_cold_wcs

.PHONY: all netlist layout rules picture wiring plots sim spread crossings distributions test signoff \
    check clean

all: netlist layout

netlist: $(CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/pufica.spice

# xschem exits 10 on a dangling pin and still writes a netlist, so any non-zero exit
# removes the file and fails
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(NETLIST) -N $*.spice $< || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# The top cell's netlist for LVS: ip/pufica.spice without the wiring between the leaves,
# the subcircuit pufica_wiring and its instance. Its trunks run from NET to NET_w, so
# NET_w is joined back to NET.
$(NETLIST)/pufica.spice: ip/pufica.spice $(CELLS:%=$(NETLIST)/%.spice)
	@mkdir -p $(NETLIST)
	sed -e 's|\.\./build/netlist/||' -e '/^xwiring /d' -e '/^\.subckt pufica_wiring /,/^\.ends pufica_wiring/d' \
	    -e 's/\b\([a-z0-9]*\)_w\b/\1/g' $< > $@

# Each block's script runs in a folder of its own, since Magic writes its cells into the
# folder it runs in and the generators' cell names would clash between blocks
layout: $(LAYOUTS)

# The top cell reads the leaves' GDS as they are (gds readonly), so their EXTBlock stays,
# and Magic writes its LEF abstract beside it
build/layout/pufica.gds: layout/pufica.tcl layout/paint.tcl $(LEAVES:%=build/layout/%.gds)
	rm -rf build/layout/pufica $@ build/layout/pufica.lef
	@mkdir -p build/layout/pufica
	cd build/layout/pufica && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/pufica.tcl \
	    < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/pufica/pufica.gds || { echo "$@: Magic wrote no GDS"; cat build/layout/pufica/magic.log; exit 1; }
	@test -s build/layout/pufica/pufica.lef || { echo "$@: Magic wrote no LEF"; cat build/layout/pufica/magic.log; exit 1; }
	mv build/layout/pufica/pufica.gds $@
	mv build/layout/pufica/pufica.lef build/layout/pufica.lef

build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/extblock.py
	rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
	    < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "$@: Magic wrote no GDS"; cat build/layout/$*/magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@
	@# a block with no rppd (pufica_sel) has no EXTBlock to add
	if grep -q 'rppd.sym' xschem/$*.sch; then $(PYTHON_EXE) layout/extblock.py $@; fi

# LU.b and the wide-line spacings on every drawn block; each block runs, and any failure
# fails the target
rules: $(LAYOUTS)
	@status=0; for cell in $(DRAWN); do \
	    $(PYTHON_EXE) layout/rules.py build/layout/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# The pictures in doc/layout/ are committed, so they are remade by hand after a layout change
picture: $(LAYOUTS)
	@mkdir -p doc/layout
	for cell in $(DRAWN); do \
	    $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/layout/$$cell.png || exit 1; \
	done

# The wiring figures of ip/pufica.spice: each net's capacitance in the top cell's
# extraction less the leaves' own, and the o1, out and ref trunks' resistance from RC
# extractions of the same layouts. The rc copies of top.toml and out.toml are made in
# build/ because parasitics is a key of a whole cell.
WIRING := build/wiring
wiring: netlist layout
	rm -rf $(WIRING)
	@mkdir -p $(WIRING)
	sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/top.toml > $(WIRING)/top_rc.toml
	sed '/^schematic = /a parasitics = "rc"' signoff/out.toml > $(WIRING)/out_rc.toml
	signoff extract signoff/top.toml --out $(WIRING)/log/top --to $(WIRING)/c
	for leaf in core fold out bias sel; do \
	    signoff extract signoff/$$leaf.toml --out $(WIRING)/log/$$leaf --to $(WIRING)/c || exit 1; \
	done
	signoff extract $(WIRING)/top_rc.toml --out $(WIRING)/log/top_rc --to $(WIRING)/rc
	signoff extract $(CONFIG) pufica_core pufica_fold --out $(WIRING)/log/leaves_rc --to $(WIRING)/rc
	signoff extract $(WIRING)/out_rc.toml --out $(WIRING)/log/out_rc --to $(WIRING)/rc
	$(PYTHON_EXE) layout/wiring.py $(WIRING)

# The datasheet's curves and tables are committed too, and are redrawn by hand from a
# finished sign-off run and a schematic run
RUN ?= build/signoff/pufica/spec
RUN_NAME ?= the sign-off run
SCHEMATIC_RUN ?= build/schematic/spec
SCHEMATIC_NAME ?= the schematic run
plots:
	$(PYTHON) doc/plots.py $(RUN) doc/plots
	$(PYTHON) doc/datasheet_tables.py $(RUN) $(SCHEMATIC_RUN) doc/datasheet_tables.rst \
	    --run-name "$(RUN_NAME)" --schematic-name "$(SCHEMATIC_NAME)"

sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

spread: netlist layout
	for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim $(CONFIG) core --corner $$corner || exit 1; \
	done

# signoff sim with --samples also runs every other bench of the call over the samples, so
# the nominal benches and the mismatch bench take two calls. Both run, and either failing
# fails the target.
crossings: netlist layout
	@mkdir -p build/crossings
	bash -o pipefail -c '{ status=0; \
	    signoff sim $(CROSSINGS) function ac loop settle startup op powerdown wakeup mode \
	        --corner $(CROSSING_CORNERS) \
	        -j 4 --out build/crossings/nominal || status=1; \
	    signoff sim $(CROSSINGS) mismatch --corner $(CROSSING_CORNERS) --samples 30 \
	        -j 4 --out build/crossings/mismatch || status=1; \
	    exit $$status; } 2>&1 | tee build/crossings/crossings.log'

# The model's 200 samples a corner beside the transistors' 30, in both modes. The rows run
# at g20 = 1 (model_bw_g20 and the locked mismatch rows of that mode) bring the 20 V/V runs
# into the same two calls. Each step runs even when an earlier one fails, the record lists
# every failure, and any failure fails the target. DISTRIBUTION_FLAGS=--schematic runs the
# core as its schematic, and the record says so.
DISTRIBUTIONS := build/distributions
DISTRIBUTION_CORNERS := tt,ss_hot,ss_cold,ff_cold
DISTRIBUTION_JOBS ?= 8
DISTRIBUTION_FLAGS ?=
DISTRIBUTION_MODEL := signoff sim $(CONFIG) model --corner $(DISTRIBUTION_CORNERS) \
    -j $(DISTRIBUTION_JOBS) $(DISTRIBUTION_FLAGS) --out $(DISTRIBUTIONS)/model
DISTRIBUTION_MISMATCH := signoff sim $(CONFIG) mismatch --corner $(DISTRIBUTION_CORNERS) \
    --samples 30 -j $(DISTRIBUTION_JOBS) $(DISTRIBUTION_FLAGS) --out $(DISTRIBUTIONS)/mismatch
distributions: netlist layout
	@mkdir -p $(DISTRIBUTIONS)
	bash -o pipefail -c '{ status=0; \
	    $(DISTRIBUTION_MODEL) || status=1; \
	    $(DISTRIBUTION_MISMATCH) || status=1; \
	    $(PYTHON) -m model.distributions $(DISTRIBUTIONS)/model/spec $(DISTRIBUTIONS)/mismatch/spec \
	        doc/distributions.rst doc/plots/distributions.png \
	        --command "$(DISTRIBUTION_MODEL)" --command "$(DISTRIBUTION_MISMATCH)" || status=1; \
	    exit $$status; } 2>&1 | tee $(DISTRIBUTIONS)/distributions.log'

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

check: test rules signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
