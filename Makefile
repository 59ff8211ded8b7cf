# ----------------------------------------------------------------------------
# Makefile  build, run and test the projection channel
# ----------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
RTL      := rtl/ap_ctrl.sv rtl/ap_ctrl_cosim.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl lint function test pytest signoff pending clean

all: build function

build: rtl

# co-simulation images, one a bench sequence
rtl: build/rtl/ap_ctrl_trim.vvp build/rtl/ap_ctrl_function.vvp

build/rtl/ap_ctrl_trim.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -P ap_ctrl_cosim.SEQUENCE=0 -o $@ $(RTL)

build/rtl/ap_ctrl_function.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -P ap_ctrl_cosim.SEQUENCE=1 -o $@ $(RTL)

lint:
	verilator --lint-only -Wall --top-module ap_ctrl_cosim $(RTL)

# typical function run: 8 coefficients and the cosine error
function: rtl
	signoff sim signoff/channel.toml function --corner tt

test: build lint pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build spec
