SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gemline.toml
PYTHON ?= python3
RTL := $(wildcard rtl/*.sv)

.PHONY: all build rtl layout loop ring tdc divsel model logic flow model-sweep crossings test pytest signoff pending plots readme clean

all: build

# BUILD
build: rtl layout

rtl: build/rtl/mdll_ctrl.vvp build/rtl/loop_logic.vvp

build/rtl/mdll_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s mdll_ctrl -o $@ $(RTL)

build/rtl/loop_logic.vvp: $(RTL) benches/loop_logic.sv
	@mkdir -p $(@D)
	$(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import cosim; cosim.write_preset('$(@D)', 32, 16, [8] * 8, 16, 3); cosim.compile_logic('$(@D)')"

# THE TDC'S LAYOUT
layout: build/layout/vernier_tdc.gds

build/layout/vernier_tdc.gds: layout/vernier_tdc.tcl spice/vernier_tdc.spice
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vernier_tdc.tcl

# BENCHES AT THE TYPICAL CORNER
# The bench's own log is followed while signoff runs it, so that its progress shows.
ring tdc divsel model loop logic flow: build
	@echo "$@ bench at tt: $(SIGNOFF) sim $(CONFIG) $@ --corner tt --out build/sim/$@"
	@rm -rf build/sim/$@; \
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --out build/sim/$@ & pid=$$!; \
	log=build/sim/$@/spec/$@/tt/command.log; \
	while [ ! -f $$log ] && kill -0 $$pid 2>/dev/null; do sleep 2; done; \
	[ -f $$log ] && tail -n +1 --pid=$$pid -f $$log & \
	wait $$pid

# TESTS AND SIGN-OFF
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and the pending list is printed whatever the verdict.
# Every simulator of every bench takes a core from one pool of JOBS lock files (benches/cores.py),
# so signoff's parallel runs and the benches' own threads never run more simulators than cores.
# Each drawn block's configuration runs beside the main one on one core of the pool, which it
# holds for its whole run, its DRC, LVS and extraction and its own benches one after another;
# its logs follow the main one's.
JOBS ?= $(shell nproc)
export GEMLINE_CORES ?= $(JOBS)
export GEMLINE_CORE_DIR ?= $(abspath build/cores)
DRAWN := $(filter-out signoff/gemline.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@mkdir -p build/logs $(GEMLINE_CORE_DIR); status=0; core=0; \
	for config in $(DRAWN); do \
		name=$$(basename $$config .toml); \
		( GEMLINE_CORE_OWNED=1 flock $(GEMLINE_CORE_DIR)/core$$core $(SIGNOFF) run -j 1 $$config \
		    > build/logs/$$name.log 2>&1; \
		  echo $$? > build/logs/$$name.status ) & \
		core=$$((core + 1)); \
	done; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG) || status=1; \
	wait; \
	for config in $(DRAWN); do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# MODEL OVER SUPPLY AND TEMPERATURE (outside CI, about 10 CPU-minutes a point)
model-sweep:
	$(PYTHON) model/sweep.py --workers 2

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at the crossings of the specification's ranges. The ring's
# rows sweep temperature, so each crossing holds it at its own. A miss does not stop the
# others, and the target fails at the end.
CROSSINGS := benches/crossings/crossings.toml
CROSSING_TEMPS := ss_cold:-40 ff_hot_low:125 ss_rc_low:125 ff_rc_high:-40

crossings:
	@status=0; \
	for crossing in $(CROSSING_TEMPS); do \
		corner=$${crossing%%:*}; temp=$${crossing#*:}; \
		$(SIGNOFF) sim $(CROSSINGS) ring --corner $$corner --at temp=$$temp --out build/crossings/ring_$$corner || status=1; \
	done; \
	$(SIGNOFF) sim $(CROSSINGS) tdc --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --samples 0 --out build/crossings/tdc || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) divsel --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --out build/crossings/divsel || status=1; \
	exit $$status

# DOCUMENTS
plots:
	$(PYTHON) doc/plots.py

readme:
	$(PYTHON) doc/results_table.py

clean:
	rm -rf build
