# ------------------------------------------------------------
# Makefile: arith cells, views and sign-off
# ------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/arith.toml
CELLS    := FA_X1 CMP42_X1 SRBA_X1P RBA_X1
KIT      := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__or2_1 \
            sky130_fd_sc_hd__xor2_1
BENCHES  := fa_x1 cmp42_x1 srba_x1p rba_x1

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice) $(KIT:%=build/extracted/%.spice)
DECKS     := $(BENCHES:%=build/benches/%.sp)
CORNERS   := tt_025C_1v80 ss_100C_1v60
LIBERTY   := $(CORNERS:%=build/lib/arith__%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)

# aplint builds with its registry cache and target under build/, so that
# an empty HOME works and a fault copy of the project carries the binary
export CARGO_HOME       ?= $(CURDIR)/build/cargo-home
export CARGO_TARGET_DIR := $(CURDIR)/build/target
APLINT  := build/target/release/aplint
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: all cells extract liberty verilog benches aplint lint kit-list kit-list-hdll sizing rc-study models test signoff check clean
.DELETE_ON_ERROR:

all: aplint cells extract liberty verilog benches lint

cells: $(GDS) $(LEF)

extract: $(EXTRACTED)

# ------------------------------------------------------------
# Layout: one Magic process and one folder a cell
# ------------------------------------------------------------
# Magic exits 0 after a Tcl error in the script, so its log is read.
define cell_rules
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).tcl $(wildcard cells/lib/*.tcl)
	rm -rf build/magic/$(1)
	mkdir -p build/magic/$(1) build/gds build/lef
	cd build/magic/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../cells/$(1)/$(1).tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@! grep -n "^Error" build/magic/$(1)/magic.log
	test -s build/magic/$(1)/$(1).gds && test -s build/magic/$(1)/$(1).lef \
	    || { echo "magic wrote no GDS or LEF for $(1)"; tail -20 build/magic/$(1)/magic.log; exit 1; }
	cp build/magic/$(1)/$(1).gds build/gds/$(1).gds
	{ echo "# $(1).lef: written by Magic's lef write from cells/$(1)/$(1).tcl (make)"; \
	  cat build/magic/$(1)/$(1).lef; } > build/lef/$(1).lef

build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).spice
	signoff extract $(CONFIG) $(1)
	test -s $$@
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# the kit references of the own benches, extracted as the cells are
build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract $(CONFIG) sky130_fd_sc_hd__$*
	test -s $@

# ------------------------------------------------------------
# Liberty and Verilog: committed under lib/ and verilog/
# ------------------------------------------------------------
# One ngspice process a cell and corner for the side states, then one a
# cell, corner and input pin for the tables, each in its own folder under
# build/char and as many at once as there are cores.
liberty: $(LIBERTY) build/doc/liberty_summary.rst

verilog: $(VERILOG)

$(LIBERTY) &: $(APLINT) cells/lib/library.toml $(CELLS:%=build/extracted/%.spice) $(LEF)
	mkdir -p build/char
	$(APLINT) characterise --library cells/lib/library.toml \
	    --netlist 'build/extracted/{cell}.spice' --lef 'build/lef/{cell}.lef' \
	    --out build/lib --work build/char > build/char/characterise.log 2>&1 \
	    || { tail -20 build/char/characterise.log; exit 1; }
	tail -1 build/char/characterise.log

# the datasheet's table of Liberty figures
build/doc/liberty_summary.rst: lib/summary.py lib/liberty.py $(LIBERTY)
	mkdir -p build/doc
	python3 lib/summary.py $(LIBERTY) > $@

$(VERILOG) &: $(APLINT) build/lib/arith__tt_025C_1v80.lib
	rm -rf build/verilog
	$(APLINT) verilog --liberty build/lib/arith__tt_025C_1v80.lib --out build/verilog

# ------------------------------------------------------------
# Own benches: generated decks, committed under benches/
# ------------------------------------------------------------
benches: $(DECKS)

$(DECKS) &: benches/generate.py cells/lib/library.py cells/lib/library.toml \
            $(wildcard cells/*/*.spice)
	python3 benches/generate.py build/benches

# ------------------------------------------------------------
# aplint
# ------------------------------------------------------------
aplint: $(APLINT)

$(APLINT): aplint/Cargo.toml aplint/Cargo.lock $(wildcard aplint/src/*.rs aplint/src/*/*.rs)
	cd aplint && cargo build --release --locked --quiet
	touch $@

# the arith library, gated: the committed LEF against the built GDS
lint: $(APLINT) $(GDS)
	$(APLINT) check --spec spec/arith.toml $(GDS:%=--gds %) $(CELLS:%=--lef lef/%.lef) \
	    --report build/aplint/arith.json --lyrdb build/aplint/arith.lyrdb

# the kit's own cells, listed and not gated; the summaries are committed.
# kit_list: name, make target, aplint inputs, what the header calls them
KIT_HDLL := $(PDK_ROOT)/sky130_fd_sc_hdll

define kit_list
	mkdir -p build/aplint
	$(APLINT) check --list --spec spec/arith.toml $(3) \
	    --report build/aplint/$(1).json > build/aplint/$(1)_full.txt
	{ echo "# $(1).txt: written by make $(2), which runs aplint check --list"; \
	  echo "# --spec spec/arith.toml over $(strip $(4))"; \
	  sed -n '/^[0-9]* cells, /,$$p' build/aplint/$(1)_full.txt; } > build/aplint/$(1).txt
	cat build/aplint/$(1).txt
endef

kit-list: $(APLINT)
	$(call kit_list,kit_list,kit-list,\
	    --gds $(KIT_LIB)/gds/sky130_fd_sc_hd.gds --lef $(KIT_LIB)/lef/sky130_fd_sc_hd.lef \
	    --lef $(KIT_LIB)/lef/sky130_ef_sc_hd.lef,\
	    sky130_fd_sc_hd: its GDS with the fd and ef LEFs)

kit-list-hdll: $(APLINT)
	$(call kit_list,kit_list_hdll,kit-list-hdll,\
	    --gds $(KIT_HDLL)/gds/sky130_fd_sc_hdll.gds --lef $(KIT_HDLL)/lef/sky130_fd_sc_hdll_merged.lef,\
	    sky130_fd_sc_hdll: its GDS and merged LEF on the hd technology LEF)

# ------------------------------------------------------------
# Design studies
# ------------------------------------------------------------
# pre-layout sizing of each cell on its schematic, each candidate through
# aplint characterise under build/sizing; each prints the table that
# cells/CELL/sizing.txt holds
sizing: $(APLINT)
	python3 cells/FA_X1/sizing.py
	python3 cells/CMP42_X1/sizing.py
	python3 cells/SRBA_X1P/sizing.py
	python3 cells/RBA_X1/sizing.py

# FA_X1 at tt on the RC extraction beside the C-only one, each on its own
# decks; not part of CI
RC_CONFIG := build/rc/arith_rc.toml
CHARACTERISE_FA := $(APLINT) characterise --library cells/lib/library.toml \
    --lef 'build/lef/{cell}.lef' --cell FA_X1 --corner tt_025C_1v80

rc-study: $(APLINT) build/gds/FA_X1.gds build/lef/FA_X1.lef build/extracted/FA_X1.spice
	mkdir -p build/rc
	printf '%s\n' 'kind = "cells"' 'kit  = "sky130"' '[library]' 'cells      = ["FA_X1"]' \
	    'layout     = "build/gds/{cell}.gds"' 'schematic  = "cells/{cell}/{cell}.spice"' \
	    'parasitics = "rc"' > $(RC_CONFIG)
	signoff extract $(RC_CONFIG) FA_X1 --out build/rc/log --to build/rc/extracted
	$(CHARACTERISE_FA) --netlist 'build/extracted/{cell}.spice' --out build/rc/lib_c --work build/rc/char_c
	$(CHARACTERISE_FA) --netlist 'build/rc/extracted/{cell}.spice' --out build/rc/lib_rc --work build/rc/char_rc
	python3 lib/compare.py build/rc/lib_c/arith__tt_025C_1v80.lib build/rc/lib_rc/arith__tt_025C_1v80.lib FA_X1

# ------------------------------------------------------------
# Functional models against the equations, every input vector
# ------------------------------------------------------------
models:
	bash tests/models/run.sh

# ------------------------------------------------------------
# Tests of the project's own studies and measurements
# ------------------------------------------------------------
test: $(APLINT) cells extract benches
	cd aplint && cargo test --release --locked --quiet
	python3 -m unittest discover -s tests -v

# ------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------
signoff: all
	signoff run $(CONFIG)

check: all models test kit-list kit-list-hdll
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@echo "== signoff run $(CONFIG)"
	signoff run $(CONFIG)

clean:
	rm -rf build
