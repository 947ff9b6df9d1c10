`timescale 1ns/1ps
// ============================================================================
// ntcsar_ctrl_tb.sv  self-checking testbench of the conversion control
// ============================================================================

module ntcsar_ctrl_tb;

    localparam real PERIOD = 125.0;
    localparam int  ALPHA  = 61;
    localparam int  SETTLE = 10;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0, rst_n, pd = 1'b1, shift_en = 1'b0, cmp = 1'b0;
    logic       drv_en, track, top_samp, shift_dn, cmp_clk, pd_a, fast;
    logic       shifted, valid, ready;
    logic [9:0] dac, data;

    ntcsar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------

    // vin is the held input in LSB. The shift plate at VSS adds alpha, and
    // cmp is high when the trial code is above the input, as in the StrongARM
    // with its SR output.
    int vin = 0;

    always @(posedge cmp_clk)
        cmp <= #5 (int'(dac) > vin + (shift_dn ? ALPHA : 0));

    // ------------------------------------------------------------------------
    // Check counting
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    bit overlap_seen = 1'b0;
    bit unknown_seen = 1'b0;
    bit reset_applied = 1'b0;

    wire [29:0] outputs = {drv_en, track, top_samp, dac, shift_dn, cmp_clk, pd_a, fast,
                           data, shifted, valid, ready};

    always @(drv_en or track)
        if (drv_en === 1'b1 && track === 1'b1 && !overlap_seen) begin
            overlap_seen = 1'b1;
            $display("drv_en and track both high at %0.1f ns", $realtime);
        end

    always @(outputs or reset_applied)
        if (reset_applied && $isunknown(outputs) && !unknown_seen) begin
            unknown_seen = 1'b1;
            $display("unknown output %b at %0.1f ns", outputs, $realtime);
        end

    // shift_en as the sequencer saw it at the last rising edge
    logic shift_en_seen = 1'b0;
    always @(posedge clk) shift_en_seen <= shift_en;

    // ------------------------------------------------------------------------
    // Expected values
    // ------------------------------------------------------------------------

    int expect_preload;
    int last_code;
    bit last_shifted;
    bit is_ready;

    function automatic int clamp(input int value);
        return value < 0 ? 0 : (value > 1023 ? 1023 : value);
    endfunction

    function automatic int preload_of(input int code, input bit was_shifted);
        return was_shifted ? clamp(code - ALPHA) : code;
    endfunction

    // trial code in cycle 6 to 15 on the way to the final code
    function automatic int trial(input int code, input int cycle);
        int bit_index = 15 - cycle;
        return (code & ~((1 << (bit_index + 1)) - 1)) | (1 << bit_index);
    endfunction

    typedef struct packed {
        logic       drv_en, track, top_samp;
        logic [9:0] dac;
        logic       shift_dn, cmp_clk, pd_a, fast, valid, ready;
    } levels_t;

    function automatic levels_t observed();
        return {drv_en, track, top_samp, dac, shift_dn, cmp_clk, pd_a, fast, valid, ready};
    endfunction

    function automatic string describe(input levels_t value);
        return $sformatf("drv_en %b track %b top_samp %b dac %0d shift_dn %b cmp_clk %b pd_a %b fast %b valid %b ready %b",
                         value.drv_en, value.track, value.top_samp, value.dac, value.shift_dn,
                         value.cmp_clk, value.pd_a, value.fast, value.valid, value.ready);
    endfunction

    task automatic expect_state(input levels_t want, input string where);
        levels_t got = observed();
        check(got === want, $sformatf("%s\n  want %s\n  got  %s", where, describe(want), describe(got)));
    endtask

    // drv_en, track, top_samp, dac, shift_dn, cmp_clk, pd_a, fast, valid, ready
    localparam levels_t POWER_DOWN = {1'b0, 1'b0, 1'b1, 10'd0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};

    // ------------------------------------------------------------------------
    // Edge helpers
    // ------------------------------------------------------------------------

    task automatic after_rise();
        @(posedge clk);
        #(SETTLE);
    endtask

    task automatic after_fall();
        @(negedge clk);
        #(SETTLE);
    endtask

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------

    // Entered 10 ns after the edge that opens cycle 0, left 10 ns after the
    // edge that opens the next cycle 0. A wake-up holds cycle 0 for three
    // more cycles, with the drivers on until the last falling edge, and
    // cycle 2 for six more, so the first tracking lasts ten cycles.
    localparam int EXTRA_TRACK = 6;

    task automatic convert(input int hold, input bit first);
        bit      shift_now = first ? 1'b0 : (shift_en_seen & ~last_shifted);
        int      code = clamp(vin + (shift_now ? ALPHA : 0));
        int      extra = first ? EXTRA_TRACK : 0;
        int      cycle;
        levels_t want;

        for (int step = 0; step <= hold + 15 + extra; step++) begin
            if (step <= hold)
                cycle = 0;
            else if (step - hold <= 2)
                cycle = step - hold;
            else if (step - hold <= 2 + extra)
                cycle = 2;
            else
                cycle = step - hold - extra;

            // high phase
            want.drv_en   = cycle == 0 || cycle >= 6;
            want.track    = cycle >= 1 && cycle <= 5;
            want.top_samp = (cycle == 0 && first) || (cycle >= 1 && cycle <= 4);
            want.dac      = cycle < 6 ? expect_preload : trial(code, cycle);
            want.shift_dn = cycle >= 6 && shift_now;
            want.cmp_clk  = 1'b0;
            want.pd_a     = 1'b0;
            want.fast     = first && cycle < 5;
            want.valid    = !first && step == 0;
            want.ready    = is_ready;
            expect_state(want, $sformatf("cycle %0d rising%s", cycle, first ? " (wake-up)" : ""));
            after_fall();

            // low phase
            want.drv_en   = (cycle == 0 && step < hold) || cycle >= 6;
            want.track    = cycle >= 1 && cycle <= 4;
            want.top_samp = cycle <= 4;
            want.cmp_clk  = cycle >= 6;
            expect_state(want, $sformatf("cycle %0d falling%s", cycle, first ? " (wake-up)" : ""));
            after_rise();
        end

        check(valid === 1'b1 && data === 10'(code) && shifted === shift_now,
              $sformatf("code out: valid %b data %0d shifted %b, want %0d shifted %b",
                        valid, data, shifted, code, shift_now));

        last_code      = code;
        last_shifted   = shift_now;
        expect_preload = preload_of(code, shift_now);
        is_ready       = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Wake-up
    // ------------------------------------------------------------------------

    // pd, or rst_n with pd low, is released 1 ns after a rising edge, and the
    // first code must come out at the 28th rising edge after it.
    real release_time;

    task automatic wake_up(input bit by_reset);
        @(posedge clk);
        #1;
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
        release_time = $realtime;

        for (int edge_count = 1; edge_count <= 2; edge_count++) begin
            after_rise();
            expect_state(POWER_DOWN, $sformatf("wake-up edge %0d, still synchronising", edge_count));
        end

        after_rise();
        convert(3, 1'b1);
        check($rtoi(($realtime - SETTLE - release_time + 1.0) / PERIOD + 0.5) == 28,
              $sformatf("first code %0.1f ns after release, want 28 cycles", $realtime - SETTLE - release_time));
    endtask

    // ------------------------------------------------------------------------
    // Power-down entry
    // ------------------------------------------------------------------------

    // Entered 10 ns after the edge that put out the last code.
    // pd rises 30 ns after the given number of rising edges, while the
    // caller goes on
    task automatic request_pd_after(input int edges);
        fork
            begin
                repeat (edges) @(posedge clk);
                #30 pd = 1'b1;
            end
        join_none
    endtask

    task automatic power_down_entry();
        int      kept = expect_preload;
        levels_t want;

        want = {1'b1, 1'b0, 1'b0, 10'(kept), 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1};
        expect_state(want, "entry, cycle 0 rising");
        after_fall();
        want.top_samp = 1'b1;
        expect_state(want, "entry, cycle 0 falling");
        want.valid = 1'b0;

        for (int step = 1; step <= 10; step++) begin
            after_rise();
            want.dac = 10'(kept) & ~(10'h3FF << (10 - step));
            expect_state(want, $sformatf("entry, bit %0d cleared", 10 - step));
            after_fall();
            expect_state(want, $sformatf("entry, bit %0d cleared, falling", 10 - step));
        end

        after_rise();
        want.shift_dn = 1'b1;
        expect_state(want, "entry, shift plate to VSS");

        after_rise();
        expect_state(POWER_DOWN, "entry complete");

        repeat (4) begin
            after_fall();
            expect_state(POWER_DOWN, "power-down held");
        end

        is_ready = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        // reset into power-down
        rst_n = 1'b0;
        #1;
        reset_applied = 1'b1;
        check(!$isunknown(outputs), "no unknown output in reset");
        expect_state(POWER_DOWN, "in reset");
        check(data === 10'd0 && shifted === 1'b0, "data and shifted cleared in reset");

        repeat (3) after_rise();
        #20 rst_n = 1'b1;
        repeat (4) begin
            after_rise();
            expect_state(POWER_DOWN, "after reset, pd high");
        end

        // first wake-up pre-loads mid-scale and converts plain
        vin            = 300;
        shift_en       = 1'b1;
        expect_preload = 512;
        last_shifted   = 1'b0;
        is_ready       = 1'b0;
        wake_up(1'b0);

        // alternation, 300 and 700
        repeat (4) convert(0, 1'b0);
        check(last_code == 300 && !last_shifted, "300 converted plain");
        vin = 700;
        repeat (3) convert(0, 1'b0);
        check(last_code == 761 && last_shifted, "700 converted shifted to 761");

        // every conversion plain with shift_en low
        fork #200 shift_en = 1'b0; join_none
        repeat (4) begin
            convert(0, 1'b0);
            check(!last_shifted, "plain with shift_en low");
        end

        // shift_en is taken at cycle 0, so the next conversion is still plain
        fork #200 shift_en = 1'b1; join_none
        repeat (2) convert(0, 1'b0);
        check(last_shifted, "alternation restarts with shift_en high");

        // pre-load clamp, shifted code 40 pre-loads 0
        vin = -21;
        repeat (2) convert(0, 1'b0);
        check(last_code == 40 && last_shifted && expect_preload == 0, "shifted code 40 pre-loads 0");
        convert(0, 1'b0);

        // power-down asserted in cycle 10 of a shifted conversion
        vin = 700;
        request_pd_after(10);
        convert(0, 1'b0);
        check(last_shifted && expect_preload == 700, "pre-load 700 kept after shifted 761");
        power_down_entry();

        // power-down asserted while the wake-up conversion tracks
        request_pd_after(9);
        vin = 455;
        wake_up(1'b0);
        power_down_entry();

        // wake-up pre-loads the kept code, a shifted code less alpha
        vin = 200;
        wake_up(1'b0);
        request_pd_after(10);
        convert(0, 1'b0);
        check(last_shifted && last_code == 261 && expect_preload == 200, "shifted 261 kept as 200");
        power_down_entry();
        wake_up(1'b0);

        // asynchronous reset in mid-conversion, pd low throughout
        repeat (8) after_rise();
        #30 rst_n = 1'b0;
        #1;
        expect_state(POWER_DOWN, "reset in mid-conversion");
        check(data === 10'd0 && shifted === 1'b0, "data and shifted cleared by reset");
        repeat (2) after_rise();
        expect_preload = 512;
        last_shifted   = 1'b0;
        is_ready       = 1'b0;
        vin            = 1023;
        wake_up(1'b1);
        convert(0, 1'b0);
        check(last_code == 1023 && last_shifted, "shifted code saturates at 1023");

        check(!overlap_seen, "drv_en and track never high together");
        check(!unknown_seen, "no unknown output after reset");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
