# ----------------------------------------------------------------------------
# Makefile  build, run and test the projection channel
# ----------------------------------------------------------------------------

PYTHON   ?= python3
NGSPICE  ?= ngspice
RTL      := rtl/ap_ctrl.sv rtl/ap_ctrl_seq.sv rtl/ap_ctrl_cosim.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl lint rtl-test function flow crossings layout plots test pytest signoff pending clean

all: build function

build: rtl build/gds/ap_core.gds

# co-simulation images, one a bench sequence, built by ngspice's vlnggen
# script with Verilator. vlnggen names the library after the first .v file,
# so the sources are copied in under that extension; the build fails unless
# the library appears.
COSIM_SRC := rtl/ap_ctrl_cosim.sv rtl/ap_ctrl_seq.sv rtl/ap_ctrl.sv

define cosim_image
build/rtl/$(1)/ap_ctrl_cosim.so: $(RTL)
	rm -rf build/rtl/$(1)
	mkdir -p build/rtl/$(1)
	for f in $(COSIM_SRC); do cp $$$$f build/rtl/$(1)/$$$$(basename $$$$f .sv).v; done
	cd build/rtl/$(1) && $(NGSPICE) -- vlnggen --timing -Wno-fatal -GSEQUENCE=$(2) \
	  --top-module ap_ctrl_cosim ap_ctrl_cosim.v ap_ctrl_seq.v ap_ctrl.v > vlnggen.log 2>&1
	test -f $$@ || { cat build/rtl/$(1)/vlnggen.log; exit 1; }
endef

rtl: build/rtl/trim/ap_ctrl_cosim.so build/rtl/function/ap_ctrl_cosim.so

$(eval $(call cosim_image,trim,0))
$(eval $(call cosim_image,function,1))

lint:
	verilator --lint-only -Wall --timing --top-module ap_ctrl_cosim $(RTL)

# logic benches in Icarus; fails on any failed check
rtl-test:
	$(PYTHON) rtl/tb/run.py --strict

# typical function run: 8 coefficients and the cosine error
function: rtl
	signoff sim signoff/channel.toml function --corner tt

# ap_ctrl through the stock OpenROAD flow; outputs stay in build/flow
flow:
	bash flow/run.sh

# drawn core; the GDS stays in build/, its picture is committed
CORE_CELLS := cells/ap_core.spice cells/ap_ota.spice cells/ap_cmfb.spice cells/ap_dac.spice

build/gds/ap_core.gds: layout/ap_core.py $(CORE_CELLS)
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ap_core.py

layout: build/gds/ap_core.gds

doc/ap_core_layout.png: build/gds/ap_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/gds/ap_core.gds $@

plots: doc/ap_core_layout.png

# block benches at the corner crossings, once, outside CI
crossings:
	signoff run crossings/crossings.toml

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
