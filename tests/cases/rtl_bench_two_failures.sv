// ============================================================================
// rtl_bench_two_failures.sv  testbench with two failed checks
// ============================================================================

module two_failures_tb;
    initial begin
        $display("FAIL at 10.0 ns: first");
        $display("FAIL at 20.0 ns: second");
        $display("summary: checks=5 failures=2");
        $finish(0);
    end
endmodule
