// ============================================================================
// rtl_bench_fatal.sv  testbench that stops before its summary
// ============================================================================

module fatal_tb;
    initial begin
        $display("FAIL at 10.0 ns: first");
        $fatal(1);
    end
endmodule
