# ------------------------------------------------------------
# Makefile: arith cells, views and sign-off
# ------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/arith.toml
CELLS    := FA_X1

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all cells extract sizing test signoff check clean
.DELETE_ON_ERROR:

all: cells extract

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

# ------------------------------------------------------------
# Design studies
# ------------------------------------------------------------
sizing:
	python3 cells/FA_X1/sizing.py

# ------------------------------------------------------------
# Tests of the project's own studies and measurements
# ------------------------------------------------------------
test:
	python3 -m unittest discover -s tests -v

# ------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------
signoff: all
	signoff run $(CONFIG)

check: all test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@echo "== signoff run $(CONFIG)"
	signoff run $(CONFIG)

clean:
	rm -rf build
