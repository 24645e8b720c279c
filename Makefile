# Ordith: build, benches and tests. Every target installs or builds what it uses.
# Leaf netlists come from the xschem schematics in cells/, with the kit's xschemrc.

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/ordith.toml
CORNER ?= tt
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all deps netlists lock line loop search search-sweep plots tree behavioural block test unit signoff clean cycle-cost layout layout-plot
all: netlists

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem; undo_type memory lets many runs start at once.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* has no subckt $*"; rm -f $@; exit 1; }

# What the project uses: the tools of this machine's kind (checked, as they come with no package), and the
# Python packages from PyPI.
TOOLS := xschem ngspice iverilog vvp signoff
deps:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: $(PDK_ROOT)/sky130A"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# The main job: the transistor loop at tt and 400 MHz through signoff sim, printing its figures.
lock: deps netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The README's test command: the project's own unit tests, then signoff run whole on each configuration.
# signoff/ord_line.toml reads the drawn line's GDS (make layout) and its LVS netlist, build/lvs/ord_line.spice (the
# leaves' netlists and cells/ord_line.spice less their ideal wire and junction estimates): both are made first.
test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side (each signoff run schedules its own benches over the cores): ord_line's three
# bench runs end within ordith's longest, so the wall time is about ordith's alone. Each run's output goes to its
# own log, printed whole in turn when both have ended; a run whose last line is not SIGNOFF PASS or OPEN fails.
signoff: netlists layout build/lvs/ord_line.spice
	@status=0; configs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); configs="$$configs $$name"; \
	  signoff run $$config > build/signoff-run-$$name.log 2>&1 & echo $$! > build/signoff-run-$$name.pid; \
	done; \
	for name in $$configs; do \
	  wait $$(cat build/signoff-run-$$name.pid) || status=$$?; \
	done; \
	for name in $$configs; do \
	  echo "== signoff run signoff/$$name.toml"; cat build/signoff-run-$$name.log; \
	  last=$$(grep -E '^SIGNOFF ' build/signoff-run-$$name.log | tail -n 1); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off failed: $${last:-no verdict}"; status=1;; esac; \
	done; \
	echo "== signoff/pending (what is not met or not built)"; cat signoff/pending; \
	exit $$status

# The drawn cells: layout/ord_line.tcl in Magic (batch) writes build/mag/*.mag and build/gds/CELL.gds for every
# cell it draws (LAYOUT_CELLS); a Tcl error in the script, or a cell whose GDS is not written, stops the target.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ord_dmux2 ord_bias ord_ahd ord_vcvt ord_ibuf ord_tload ord_dcell ord_hcell ord_tmux5 ord_line
layout:
	@mkdir -p build/gds
	rm -f $(LAYOUT_CELLS:%=build/gds/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ord_line.tcl </dev/null >build/layout.log 2>&1
	@! grep -E '^Error' build/layout.log || { echo "layout/ord_line.tcl failed: build/layout.log"; exit 1; }
	@for cell in $(LAYOUT_CELLS); do test -s build/gds/$$cell.gds || { echo "no build/gds/$$cell.gds"; exit 1; }; done
	@echo "wrote $(LAYOUT_CELLS:%=build/gds/%.gds)"

# docs/plots/layout.png: the whole line, the top cell ord_line, from the GDS that make layout wrote ($PYTHON_EXE
# has the klayout module); LABEL names the run in the title, e.g. make layout-plot LABEL="commit abc1234, 2026-12-20"
layout-plot: layout
	$(PYTHON_EXE) docs/plots/layout.py build/gds/ord_line.gds --out docs/plots/layout.png --label "$(LABEL)"

# The LVS schematic of the drawn line: build/lvs/ord_line.spice, written from the leaves' netlists (make netlists)
# and cells/ord_line.spice, with the project's ideal wire and junction estimates (the elements named CW_* and CJ_*,
# with any continuation lines) left out, as the layout carries its own wiring; xschem's commented subcircuit lines
# (**.subckt, **.ends) made real and its .end dropped. XENB, the kit's sky130_fd_sc_hd__inv_1, and the kit cells
# inside the leaves stay instances of the kit's own subcircuits, which signoff takes from the kit. Each file's
# left-out lines are counted in the target's output.
LVS_LEAVES := ord_bias ord_vcvt ord_ibuf ord_dcell ord_hcell ord_tmux5 ord_dmux2 ord_tload ord_ahd
.PHONY: lvs-netlists
lvs-netlists: build/lvs/ord_line.spice
build/lvs/ord_line.spice: cells/ord_line.spice $(LVS_LEAVES:%=build/netlists/%.spice)
	@mkdir -p $(@D)
	@{ echo "* ord_line's LVS schematic: generated by make lvs-netlists (Makefile) from cells/ord_line.spice and"; \
	  echo "* build/netlists/{$$(echo $(LVS_LEAVES) | tr ' ' ,)}.spice, the CW_* and CJ_* estimates left out. Do not edit."; } >$@.tmp
	@total=0; for f in $(LVS_LEAVES:%=build/netlists/%.spice) cells/ord_line.spice; do \
	  n=$$(awk -v out=$@.tmp 'BEGIN { drop = 0; n = 0 } \
	    /^\+/ { if (!drop) print >>out; next } \
	    { drop = 0 } \
	    /^C[WJ]_/ { drop = 1; n++; next } \
	    /^\.end[ \t]*$$/ { next } \
	    { sub(/^\*\*\.subckt/, ".subckt"); sub(/^\*\*\.ends/, ".ends"); print >>out } \
	    END { print n }' $$f); \
	  echo "$$f: $$n CW_/CJ_ lines left out"; total=$$((total + n)); \
	done; echo "$@: $$total lines left out in all"
	@mv $@.tmp $@

# One block deck at one corner, e.g. make block CELL=ord_dcell CORNER=ss
block: netlists
	signoff sim $(CONFIG) blk_$(CELL) --corner $(CORNER)

line: netlists
	signoff sim $(CONFIG) line --corner $(CORNER)

loop: netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Bench search (benches/search.py): the logic's coarse search on one corner's transistor readings at the hold level,
# 200 to 400 MHz; TEMP (and VDD) move the corner's temperature (supply), e.g. make search CORNER=ff TEMP=125, the
# row search_crossing's point. Without TEMP the row's own temperature (125 C) applies at any corner: TEMP=27 gives
# tt's own. make search-sweep runs it at every crossing of supply 1.71 and 1.89 V and
# temperature -40 and 125 C at tt, ss and ff (12 runs, JOBS at once: one core each) into build/search_sweep.
TEMP ?=
VDD ?=
JOBS ?= 2
SEARCH_SWEEP := build/search_sweep
search: netlists
	signoff sim $(CONFIG) search --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

search-sweep: netlists
	signoff sim $(CONFIG) search -j $(JOBS) --corner tt,ss,ff --at vdd=1.71,1.89 --at temp=-40,125 --out $(SEARCH_SWEEP)

# The committed plots, each from a named run (schematic netlists, typical corner).
plots: netlists
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) docs/plots/lock.py build/signoff/ordith.sim.loop/spec/loop/tt_fref_mhz_400 tt
	signoff sim $(CONFIG) tuning --corner tt
	$(PYTHON) docs/plots/tuning.py build/signoff/ordith.sim.tuning/spec/tuning/tt/run.log

# Design aids, not sign-off benches: the replica tree at one corner, and the behavioural loop (plain ngspice).
tree: build/netlists/ord_obuf.spice
	signoff sim $(CONFIG) blk_tree --corner $(CORNER)

behavioural:
	ngspice -b benches/behavioural/loop.sp

clean:
	rm -rf build

# Seconds of ngspice a reference cycle of bench loop, from the logs its runs left (make loop or lock, signoff run)
cycle-cost:
	$(PYTHON) benches/cycle_cost.py $(wildcard build/signoff/ordith.sim.loop/spec/loop/*/loop.log build/signoff/ordith/spec/loop/*/loop.log)

# The logic's coarse-search table (rtl/ord_ctrl_table.svh) and its inputs (tests/cases/params_{tt,ss,ff}.json),
# generated by model/gen_table.py from bench model's figures at the three corners (400 MHz runs):
#   make table-runs          runs bench model at tt, ss and ff (400 MHz) into build/table/
#   make table RUN="bench model at tt, ss and ff, fref_mhz 400, DATE"   writes the table and the inputs
TABLE_RUNS := build/table
table-runs: netlists
	signoff sim $(CONFIG) model --corner tt,ss,ff --at fref_mhz=400 --out $(TABLE_RUNS)

table:
	@test -n "$(RUN)" || { echo "make table needs RUN=\"the runs' name\""; exit 1; }
	$(PYTHON) model/gen_table.py $(wildcard $(TABLE_RUNS)/spec/model/tt_fref_mhz_400*/params.json) \
	  --corner $(wildcard $(TABLE_RUNS)/spec/model/ss_fref_mhz_400*/params.json) \
	  --corner $(wildcard $(TABLE_RUNS)/spec/model/ff_fref_mhz_400*/params.json) --cases tests/cases --run "$(RUN)"

# CPU cost of a sign-off run (benches/cost.py): each bench's CPU-minutes at each corner and point, the total and
# the 2-core estimate against CI's 120 minutes, as Markdown; from build/signoff/ordith, or FOLDER=a run folder
# (signoff sim's --out).
.PHONY: cost
cost:
	$(PYTHON) benches/cost.py $(or $(FOLDER),build/signoff/ordith)
