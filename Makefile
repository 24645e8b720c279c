# Ordith: build, benches and tests. Every target installs or builds what it uses.
# Leaf netlists come from the xschem schematics in cells/, with the kit's xschemrc.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/ordith.toml
CORNER ?= tt
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists lock line loop block test unit signoff clean
all: netlists

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem; undo_type memory lets many runs start at once.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* has no subckt $*"; rm -f $@; exit 1; }

# One block deck at one corner, e.g. make block CELL=ord_dcell CORNER=ss
block: netlists
	signoff sim $(CONFIG) blk_$(CELL) --corner $(CORNER)

line: netlists
	signoff sim $(CONFIG) line --corner $(CORNER)

clean:
	rm -rf build
