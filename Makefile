CELLS := vco_core vco_bank lo_buffer div23 pfd pump_prop pump_int bias vi_window swing_detect
DEV_BENCHES := vco_tune lo_buffer mmd pfd pump pump_offset pump_enable bias
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
HOME ?= $(CURDIR)/build/home
export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all setup netlists layout extracted unit signoff test lock dev settle mixed logic model loop noise staircase crossings offset_window plots datasheet clean

all: netlists extracted

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	for tool in ngspice xschem iverilog vvp verilator magic yosys openroad signoff $(PYTHON); do \
	  command -v $$tool > /dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; done
	test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
	test -f "$(FLOW_HOME)/Makefile" || { echo "setup: FLOW_HOME has no OpenROAD flow scripts" >&2; exit 1; }
	$(PYTHON_KLAYOUT) -c 'import klayout.db' || { echo "setup: PYTHON_EXE has no klayout module" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# NETLISTS
# xschem needs a .xschem folder in HOME and its undo buffer in memory when several run at once.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	mkdir -p $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

build/xschem:
	mkdir -p $@

# LAYOUT
# Magic draws the bank from its script, then KLayout adds the marker layers that Magic leaves out.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/vco_bank.gds

build/layout/vco_bank.gds: layout/vco_bank.tcl layout/markers.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/vco_bank.tcl < /dev/null > magic.log 2>&1
	$(PYTHON_KLAYOUT) layout/markers.py build/layout/vco_bank_magic.gds $@

# signoff extracts the bank and checks it against the schematic, then its fingers are joined.
extracted: build/extracted/vco_bank_joined.spice

build/extracted/vco_bank_joined.spice: build/layout/vco_bank.gds build/xschem/vco_bank.spice wicktail/extraction.py
	signoff extract signoff/vco_bank.toml vco_bank -D joined= --out build/extract
	$(PYTHON) -m wicktail.extraction build/extracted/vco_bank.spice $@

# TESTS AND SIGN-OFF
unit: setup
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, then the verdict's exit code is kept.
signoff: setup netlists extracted
	signoff run signoff/vco_bank.toml; bank=$$?; \
	signoff run signoff/pll.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	[ $$bank -eq 0 ] && exit $$status || exit $$bank

test: unit signoff

# MAIN JOB AT TT
lock: setup netlists extracted
	signoff sim signoff/pll.toml lock --corner tt

# DEVELOPMENT BENCHES AT TT
dev: setup netlists
	for bench in $(DEV_BENCHES); do scripts/run_bench benches/dev/$$bench.sp tt || exit 1; done

# BEHAVIOURAL SETTLING AND THE MIXED LOOP
settle: setup netlists
	scripts/run_bench benches/loop_settle.sp tt
	$(PYTHON) -m wicktail.lock build/bench/loop_settle-tt/lock.dat --no-power

mixed: setup netlists
	scripts/run_bench benches/dev/loop_mixed.sp tt
	$(PYTHON) -m wicktail.lock build/bench/loop_mixed-tt/lock.dat

# CONTROLLER, MODEL AND LOOP BENCHES BY HAND
# Each corner runs in its own folder under build/, as signoff runs them.
CORNERS := tt ss_hot ff_cold

logic: setup netlists
	tb/run_logic.sh
	tb/run_reset.sh

# flow is phony, since the folder flow/ holds the flow's inputs.
.PHONY: flow
flow: setup netlists
	flow/run.sh

model: setup netlists extracted
	for corner in $(CORNERS); do \
	  $(PYTHON) -m wicktail.model_bench --corner $$corner --run build/model/$$corner || exit 1; done

loop: setup netlists extracted
	for corner in $(CORNERS); do \
	  $(PYTHON) -m wicktail.loop_bench --corner $$corner --run build/loop/$$corner || exit 1; done

noise: setup netlists extracted
	for corner in $(CORNERS); do \
	  $(PYTHON) -m wicktail.noise --corner $$corner --fit build/model/$$corner/fit.json --run build/noise/$$corner || exit 1; done

# The full 13-point VCO staircase of every band and the block fit, with one ngspice run at a time,
# against which the model bench's tuning table is compared (doc/vco-table.rst).
staircase: setup netlists extracted
	for corner in $(CORNERS); do \
	  $(PYTHON) -m wicktail.model_bench --corner $$corner --run build/staircase/$$corner \
	    --staircase full --fit-only --jobs 1 || exit 1; done

# CROSSINGS
# The shortest bench of each block at four corners beyond CI's three, outside CI. Every result is
# written to build/crossings/results.md, and only a run that crashed fails the target.
crossings: setup netlists extracted
	scripts/crossings

# STATIC PHASE ERROR ACROSS THE VI WINDOW
# The nominal sweep of vi and thirty mismatch samples at the sweep's extremes (signoff/offset_window.toml),
# outside CI. Its verdict is kept, so a missed row that is not on the pending list fails the target.
offset_window: setup netlists extracted
	signoff run signoff/offset_window.toml

# PLOTS
# The record defaults to the last make lock; make test leaves it in build/signoff/pll/spec/lock/tt.
LOCK_RECORD ?= build/signoff/pll.sim.lock/spec/lock/tt/lock.dat

# PLOT_RUN names, by commit, the run of the lock record and the tree of the layout, for the titles.
plots: setup layout
	test -n "$(PLOT_RUN)" || { echo "plots: set PLOT_RUN to the run by commit, such as PLOT_RUN='CI of 1234abc'" >&2; exit 1; }
	$(PYTHON) scripts/plot_lock.py $(LOCK_RECORD) doc/img/lock_transient.png "tt, $(PLOT_RUN)"
	$(PYTHON) scripts/plot_layout.py build/layout/vco_bank.gds doc/img/bank_layout.png "make layout, $(PLOT_RUN)" --height 700

# DATASHEET TABLES
# From the last whole run of signoff/pll.toml; RUN names that run in the tables.
RUN ?= the last signoff run of signoff/pll.toml
datasheet: setup
	test -f build/signoff/pll/spec/values.csv || { echo "datasheet: no signoff run of signoff/pll.toml in build/signoff/pll" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py build/signoff/pll "$(RUN)" doc/datasheet_tables.rst

clean:
	rm -rf build
