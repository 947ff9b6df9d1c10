# ============================================================================
# rtl.mk  build and test rules of the conversion control logic
# ============================================================================

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/ntcsar_ctrl.sv
RTL_COSIM   := rtl/ntcsar_ctrl_cosim.sv
RTL_TB      := tests/rtl/ntcsar_ctrl_tb.sv
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: rtl rtl-test

# image loaded by d_cosim in the ngspice benches, with its vector ports
rtl: $(RTL_BUILD)/ntcsar_ctrl.vvp

$(RTL_BUILD)/ntcsar_ctrl.vvp: $(RTL_SOURCES) $(RTL_COSIM)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s ntcsar_ctrl_cosim -o $@ $^

# The testbench prints its count of passed and failed checks last, and the
# grep turns a failed check into a failed target.
rtl-test: $(RTL_BUILD)/ntcsar_ctrl_tb.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/ntcsar_ctrl_tb.log
	@tail -n 1 $(RTL_BUILD)/ntcsar_ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

$(RTL_BUILD)/ntcsar_ctrl_tb.vvp: $(RTL_SOURCES) $(RTL_TB)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s ntcsar_ctrl_tb -o $@ $^
