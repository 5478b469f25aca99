SIGNOFF ?= signoff
CONFIG := signoff/gemline.toml
PYTHON ?= python3
RTL := $(wildcard rtl/*.sv)

.PHONY: all build rtl loop ring tdc divsel logic test pytest signoff pending plots readme clean

all: build

# BUILD
build: rtl

rtl: build/rtl/mdll_ctrl.vvp build/rtl/loop_logic.vvp

build/rtl/mdll_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s mdll_ctrl -o $@ $(RTL)

build/rtl/loop_logic.vvp: $(RTL) benches/loop_logic.sv
	@mkdir -p $(@D)
	$(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import cosim; cosim.write_preset('$(@D)', 32, 16, [8] * 8, 16, 4); cosim.compile_logic('$(@D)')"

# BENCHES AT THE TYPICAL CORNER
loop ring tdc divsel logic:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# TESTS AND SIGN-OFF
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and the pending list is printed whatever the verdict.
signoff:
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# DOCUMENTS
plots:
	$(PYTHON) doc/plots.py

readme:
	$(PYTHON) doc/results_table.py

clean:
	rm -rf build
