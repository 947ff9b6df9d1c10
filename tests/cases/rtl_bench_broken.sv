// ============================================================================
// rtl_bench_broken.sv  testbench that does not compile
// ============================================================================

module broken_tb;
    initial begin
        $display("summary: checks=5 failures=0")
    end
endmodule
