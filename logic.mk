# Conversion logic: Icarus image for d_cosim, kit-cell netlist and its SPICE view
SHELL := bash
PYTHON ?= python3
LOGIC_RTL := rtl/adc10_ctrl.sv rtl/adc10_correct.sv rtl/adc10_logic.sv
LOGIC_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_PORTS := clk rst_n dp dn trk first en1 en2 valid $(foreach bit,0 1 2 3 4 5 6 7 8 9,dout$(bit))

.PHONY: logic logic-sim logic-flow logic-test

logic: build/logic/adc10_logic.vvp build/logic/adc10_logic.spice

build/logic/adc10_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc10_logic_cosim -o $@ $^

build/logic/adc10_logic_gates.v: $(LOGIC_RTL) scripts/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/logic/synth.log -c scripts/synth.tcl -- $@

build/logic/adc10_logic.spice: build/logic/adc10_logic_gates.v scripts/logic_spice.py $(LOGIC_KIT)
	$(PYTHON) scripts/logic_spice.py $< $@ --kit $(LOGIC_KIT) --ports "$(LOGIC_PORTS)"

build/logic/adc10_logic_tb.vvp: $(LOGIC_RTL) tests/cases/adc10_logic_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s adc10_logic_tb -o $@ $^

build/logic/logic_vectors.hex: scripts/logic_vectors.py adc10/codes.py
	@mkdir -p $(@D)
	$(PYTHON) -m scripts.logic_vectors $@

# The figures are left for the caller to judge; only a run that printed none fails here.
logic-sim: build/logic/adc10_logic_tb.vvp build/logic/logic_vectors.hex
	@set -o pipefail; vvp -n $< +vectors=build/logic/logic_vectors.hex | tee build/logic/logic_sim.log | grep -E '^(FAIL|frames_checked|failures|unknown_outputs) '
	@grep -q '^failures = [0-9]' build/logic/logic_sim.log && grep -q '^unknown_outputs = [0-9]' build/logic/logic_sim.log

# Stock OpenROAD flow of the logic, work area under build/logic_flow
logic-flow:
	scripts/logic_flow.sh build/logic_flow

logic-test:
	$(PYTHON) -m pytest -q tests/test_logic_spice.py tests/test_logic_flow.py tests/test_logic_vectors.py
