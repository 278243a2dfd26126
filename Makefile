SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/gait.toml

.PHONY: lane test build tests signoff pending channel figures bringup clean

# the lane at typical, on transistors
lane:
	signoff sim $(CONFIG) lane --corner typical

# everything CI runs
test: build tests signoff

# generated files must match their generators; the logic must compile
build:
	mkdir -p build/generated build/rtl
	$(PYTHON) channel/gen_channel.py build/generated
	cmp build/generated/channel/channel.sp channel/channel.sp
	cmp build/generated/benches/channel.sp benches/channel.sp
	iverilog -g2012 -o build/rtl/gait_rtl.vvp rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top gait_top" -l build/rtl/yosys.log

tests:
	$(PYTHON) -m pytest -q tests

signoff: pending
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

channel:
	$(PYTHON) channel/gen_channel.py

figures:
	$(PYTHON) channel/plot_channel.py

# lane bring-up with behavioural stand-ins, named cells as transistors
bringup:
	$(PYTHON) lane/standin/bringup.py $(TAG) $(CELLS)

clean:
	rm -rf build
