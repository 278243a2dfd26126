SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/gait.toml
NICE := nice -n 10

.PHONY: lane wires test build synth tests signoff pending channel figures bringup supply clean

# the lane at typical, on transistors
# signoff prints the bench's output only at its end, so the bench's own log is followed while it runs.
# signoff's own lines are held until the log's last lines are out, and the exit status is signoff's
LANE_LOG := build/signoff/gait.sim.lane/spec/lane/typical/command.log
lane:
	@rm -f $(LANE_LOG)
	@mkdir -p build
	@signoff sim $(CONFIG) lane --corner typical > build/lane_signoff.txt 2>&1 & signoff=$$!; \
	tail -n +1 -F --pid=$$signoff $(LANE_LOG) 2>/dev/null; \
	wait $$signoff; status=$$?; cat build/lane_signoff.txt; exit $$status

# the wires-doubled study, outside CI: the lane and the clock trunks at every corner with clkwire 1 and 2,
# and the model's margin against added jitter and against the supply noise that make supply converts
# signoff's status is left to the table's script, because rows that the lane does not print yet fail it
wires: supply
	@mkdir -p build/wires
	-signoff sim $(CONFIG) lane --corner typical,slow,fast --at clkwire=1,2 > build/wires/lane_signoff.txt 2>&1
	-signoff sim $(CONFIG) clk_dist --corner typical,slow,fast --at clkwire=1,2 > build/wires/clk_dist_signoff.txt 2>&1
	$(PYTHON) benches/wires.py build/signoff/gait.sim.lane/spec/lane build/signoff/gait.sim.clk_dist/spec/clk_dist \
		$(SUPPLY_RUNS) build/wires/table.md doc/figures "make wires on $$(git describe --always --dirty)"

# everything CI runs
# synthesis and the project's tests share the cores with the sign-off run, whose lane benches set
# the wall time, so they run at nice 10, as the model, logic and slicer_trim benches do
test: build
	$(MAKE) --no-print-directory -j3 synth tests signoff

# generated files must match their generators; the logic must compile
build:
	mkdir -p build/generated build/rtl
	$(PYTHON) channel/gen_channel.py build/generated
	cmp build/generated/channel/channel.sp channel/channel.sp
	cmp build/generated/benches/channel.sp benches/channel.sp
	iverilog -g2012 -o build/rtl/gait_rtl.vvp rtl/*.sv

# gait_top through Yosys
synth:
	mkdir -p build/rtl
	$(NICE) yosys -q -p "read_slang rtl/*.sv; synth -top gait_top" -l build/rtl/yosys.log
	@echo "synth: gait_top synthesised, log in build/rtl/yosys.log"

# the output is held until the end, so it does not mix with the sign-off run's
tests:
	mkdir -p build
	$(NICE) $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; status=$$?; cat build/pytest.log; exit $$status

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

# the clock path's supply sensitivity at the locked corners, outside CI, and its tables
# -j 1 runs one corner at a time, since the bench runs three ngspice decks at once
SUPPLY_RUNS := build/signoff/studies.sim.supply/spec/supply
supply:
	@mkdir -p build
	signoff sim signoff/studies.toml supply --corner typical,slow,fast -j 1
	$(PYTHON) benches/supply_table.py $(SUPPLY_RUNS) typical slow fast > build/supply_table.md
	@cat build/supply_table.md

clean:
	rm -rf build
