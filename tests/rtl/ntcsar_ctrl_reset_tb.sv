`timescale 1ns/1ps
// ============================================================================
// ntcsar_ctrl_reset_tb.sv  unknown outputs after reset, from power-up
// ============================================================================

module ntcsar_ctrl_reset_tb;

    localparam real PERIOD       = 125.0;
    localparam int  ALPHA        = 61;
    localparam int  SETTLE       = 10;
    localparam int  RESET_CYCLES = 16;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    // Every flop of the design starts unknown, as Icarus leaves it.
    logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b1, shift_en = 1'b1, cmp = 1'b0;
    logic       drv_en, track, top_samp, shift_dn, cmp_clk, pd_a, fast;
    logic       shifted, valid, ready;
    logic [9:0] dac, data;

    ntcsar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // comparator on a held input of 700 LSB
    always @(posedge cmp_clk)
        cmp <= #5 (int'(dac) > 700 + (shift_dn ? ALPHA : 0));

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    int checks   = 0;
    int unknowns = 0;

    // Each output port with an X or Z bit counts once at each check.
    task automatic check_outputs(input string where);
        logic [11:0] port_unknown;

        port_unknown = {$isunknown(drv_en), $isunknown(track), $isunknown(top_samp), $isunknown(dac),
                        $isunknown(shift_dn), $isunknown(cmp_clk), $isunknown(pd_a), $isunknown(fast),
                        $isunknown(data), $isunknown(shifted), $isunknown(valid), $isunknown(ready)};
        checks++;
        unknowns += $countones(port_unknown);
        if (port_unknown != 0)
            $display("unknown output at %0.1f ns, %s: drv_en %b track %b top_samp %b dac %b shift_dn %b cmp_clk %b pd_a %b fast %b data %b shifted %b valid %b ready %b",
                     $realtime, where, drv_en, track, top_samp, dac, shift_dn, cmp_clk, pd_a, fast,
                     data, shifted, valid, ready);
    endtask

    // checks 10 ns after each edge of the given number of cycles
    task automatic check_cycles(input int cycles, input string where);
        repeat (cycles) begin
            @(posedge clk);
            #(SETTLE);
            check_outputs(where);
            @(negedge clk);
            #(SETTLE);
            check_outputs(where);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        // power-up with the clock running, then the reset's own cycles
        repeat (RESET_CYCLES) @(posedge clk);
        #(SETTLE);
        check_outputs("end of the reset cycles");
        check_cycles(4, "reset held");

        // released with pd high
        #20 rst_n = 1'b1;
        check_cycles(8, "released, pd high");

        // converting
        #20 pd = 1'b0;
        check_cycles(80, "converting");

        // reset in cycle 9 of a conversion, held for its cycles
        @(posedge valid);
        repeat (9) @(posedge clk);
        #30 rst_n = 1'b0;
        check_cycles(RESET_CYCLES, "reset in mid-conversion");
        check_cycles(4, "reset held");
        #20 rst_n = 1'b1;
        check_cycles(40, "released, pd low");

        $display("summary: checks=%0d unknowns=%0d", checks, unknowns);
        $finish(0);
    end

    // simulated-time limit, so that a hung run ends without a summary
    initial begin
        #(1_000_000);
        $display("time limit reached");
        $fatal(1);
    end

endmodule
