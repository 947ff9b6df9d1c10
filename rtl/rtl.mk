# ============================================================================
# rtl.mk  build and test rules of the conversion control logic
# ============================================================================

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/ntcsar_ctrl.sv
RTL_COSIM   := rtl/ntcsar_ctrl_cosim.sv
IVERILOG    ?= iverilog

.PHONY: rtl rtl-test

# image loaded by d_cosim in the ngspice benches, with its vector ports
rtl: $(RTL_BUILD)/ntcsar_ctrl.vvp

$(RTL_BUILD)/ntcsar_ctrl.vvp: $(RTL_SOURCES) $(RTL_COSIM)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s ntcsar_ctrl_cosim -o $@ $^

# Both Icarus benches, as signoff runs them. rtl_bench.py prints the count of
# failed checks, unknown outputs or failed random draws only when its
# testbench ran to the end, and the grep turns a missing or non-zero count
# into a failed target.
rtl-test:
	@mkdir -p $(RTL_BUILD)
	$(PYTHON) benches/rtl_bench.py logic --dir $(RTL_BUILD)/logic | tee $(RTL_BUILD)/logic.figure
	@grep -qx 'failures = 0' $(RTL_BUILD)/logic.figure
	$(PYTHON) benches/rtl_bench.py reset --dir $(RTL_BUILD)/reset | tee $(RTL_BUILD)/reset.figure
	@grep -qx 'unknowns = 0' $(RTL_BUILD)/reset.figure
	@grep -qx 'failed_draws = 0' $(RTL_BUILD)/reset.figure
