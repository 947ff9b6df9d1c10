`timescale 1ns/1ps
// ============================================================================
// ntcsar_ctrl_tb.sv  self-checking testbench of the conversion control
// ============================================================================

module ntcsar_ctrl_tb;

    localparam real PERIOD = 125.0;
    localparam int  ALPHA  = 61;
    localparam int  SETTLE = 10;

    // reset entry, cycles from RST_N low to the power-down levels
    localparam int  RESET_CYCLES = 16;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0, rst_n, pd = 1'b1, shift_en = 1'b0, cmp = 1'b0;
    logic       drv_en, track, top_samp, shift_dn, cmp_clk, pd_a, fast;
    logic       shifted, valid, ready;
    logic [9:0] dac, data;

    ntcsar_ctrl dut (.*);

    // The clock stops in its low phase while clock_on is low.
    bit clock_on = 1'b1;

    // With +activity=FILE the run dumps the design's switching over the
    // alternating conversions to FILE and ends there.
    string activity_file;
    bit    activity = $value$plusargs("activity=%s", activity_file);

    always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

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

    bit overlap_seen  = 1'b0;
    bit same_edge     = 1'b0;
    bit unknown_seen  = 1'b0;
    bit reset_applied = 1'b0;

    wire [29:0] outputs = {drv_en, track, top_samp, dac, shift_dn, cmp_clk, pd_a, fast,
                           data, shifted, valid, ready};

    always @(drv_en or track)
        if (drv_en === 1'b1 && track === 1'b1 && !overlap_seen) begin
            overlap_seen = 1'b1;
            $display("drv_en and track both high at %0.1f ns", $realtime);
        end

    // The outputs are read before the edge's flops update.
    always @(clk) begin : edge_watch
        logic drv_before, track_before;
        drv_before   = drv_en;
        track_before = track;
        #(SETTLE);
        if (!$isunknown({drv_before, track_before}) && drv_en !== drv_before && track !== track_before
            && !same_edge) begin
            same_edge = 1'b1;
            $display("drv_en and track changed at one edge, %0.1f ns", $realtime - SETTLE);
        end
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

    `include "ntcsar_levels.svh"

    task automatic expect_state(input levels_t want, input string where);
        levels_t got = observed();
        check(got === want, $sformatf("%s\n  want %s\n  got  %s", where, describe(want), describe(got)));
    endtask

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

    task automatic release_pin(input bit by_reset);
        @(posedge clk);
        #1;
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
        release_time = $realtime;
    endtask

    task automatic wake_up(input bit by_reset);
        release_pin(by_reset);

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

    // The clock is stopped once READY has fallen, and restarted before the
    // next wake-up.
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
        check(ready === 1'b0, "ready low after the entry");

        after_fall();
        clock_on = 1'b0;
        repeat (4) begin
            #(PERIOD);
            expect_state(POWER_DOWN, "power-down held, clock stopped");
        end
        clock_on = 1'b1;

        repeat (2) after_rise();
        expect_state(POWER_DOWN, "power-down held, clock restarted");

        is_ready = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Reset entry
    // ------------------------------------------------------------------------

    // RST_N falls 30 ns after a rising edge and turns track off at once. The
    // sequencer takes it at the second rising edge after, and from that edge
    // on every half cycle must keep the order of the entry: no plate rises,
    // the plates fall one a cycle and MSB first with the top switch already
    // closed and pd_a low, the shift plate falls after them and pd_a rises
    // last. Returns with the outputs at their power-down levels, 10 ns after
    // a rising edge.
    int longest_entry = 0;

    task automatic reset_entry(input string where, input bit pulse);
        levels_t    previous, current;
        logic [9:0] dropped, kept, raised;
        int         rising = 0;
        bit         order_kept = 1'b1;
        bit         asleep = 1'b0;
        bit         plates_moved;

        #20;
        previous = observed();
        rst_n = 1'b0;
        #1;
        check(data === 10'd0 && shifted === 1'b0 && valid === 1'b0,
              $sformatf("%s: data, shifted and valid cleared by RST_N", where));
        current = observed();
        previous.valid = 1'b0;
        previous.track = 1'b0;
        check(current === previous, $sformatf("%s: RST_N at once turns track off and moves nothing else\n  before %s\n  after  %s",
                                              where, describe(previous), describe(current)));
        if (pulse)
            fork #(PERIOD) rst_n = 1'b1; join_none

        for (int half = 1; half <= 2 * RESET_CYCLES && !asleep; half++) begin
            if (half % 2) begin
                after_fall();
            end else begin
                after_rise();
                rising++;
            end
            current = observed();

            if (rising >= 2) begin
                dropped      = previous.dac & ~current.dac;
                kept         = previous.dac & current.dac;
                raised       = current.dac & ~previous.dac;
                plates_moved = dropped != 10'd0 || current.shift_dn && !previous.shift_dn
                               || current.drv_en && !previous.drv_en;

                if (raised != 10'd0 || previous.shift_dn && !current.shift_dn) begin
                    order_kept = 1'b0;
                    $display("  %s: a plate rose in the entry at %0.1f ns", where, $realtime);
                end
                if ($countones(dropped) > 1 || dropped != 10'd0 && kept > dropped) begin
                    order_kept = 1'b0;
                    $display("  %s: plates not cleared one a cycle, MSB first, at %0.1f ns", where, $realtime);
                end
                if (plates_moved && !(previous.top_samp && current.top_samp && !current.pd_a && !previous.track)) begin
                    order_kept = 1'b0;
                    $display("  %s: a plate moved with the top switch open or VCM down at %0.1f ns",
                             where, $realtime);
                end
                if (current.cmp_clk) begin
                    order_kept = 1'b0;
                    $display("  %s: cmp_clk high in the entry at %0.1f ns", where, $realtime);
                end
            end

            if (current.pd_a && !previous.pd_a
                && !(previous.dac == 10'd0 && previous.shift_dn && current.top_samp)) begin
                order_kept = 1'b0;
                $display("  %s: pd_a rose before the plates were at VSS at %0.1f ns", where, $realtime);
            end

            asleep   = current === POWER_DOWN && half % 2 == 0;
            previous = current;
            if (asleep && rising > longest_entry)
                longest_entry = rising;
        end

        check(order_kept, $sformatf("%s: entry in order", where));
        check(asleep, $sformatf("%s: power-down levels within %0d cycles of RST_N", where, RESET_CYCLES));
    endtask

    // Holds RST_N until RESET_CYCLES after it fell, then wakes by its release.
    task automatic reset_and_wake(input string where);
        real fell = $realtime + 20.0;

        reset_entry(where, 1'b0);
        while ($realtime < fell + RESET_CYCLES * PERIOD) begin
            after_fall();
            expect_state(POWER_DOWN, $sformatf("%s: held in reset", where));
        end

        expect_preload = 512;
        last_shifted   = 1'b0;
        is_ready       = 1'b0;
        wake_up(1'b1);
    endtask

    // A plain and a shifted conversion, entered after a shifted one, with the
    // input set for the given shifted code.
    task automatic shifted_pair(input int code);
        vin = code - ALPHA;
        repeat (2) convert(0, 1'b0);
        check(last_shifted && last_code == code && expect_preload == clamp(code - ALPHA),
              $sformatf("shifted code %0d pre-loads %0d", code, expect_preload));
    endtask

    // A one-cycle RST_N pulse in the given cycle of a plain conversion. The
    // entry finishes after release and the channel wakes from mid-scale.
    task automatic reset_pulse(input int cycle, input int input_code);
        vin = input_code;
        do convert(0, 1'b0); while (!last_shifted);
        repeat (cycle) after_rise();
        reset_entry($sformatf("one-cycle reset pulse in cycle %0d", cycle), 1'b1);

        expect_preload = 512;
        last_shifted   = 1'b0;
        is_ready       = 1'b0;
        after_rise();
        expect_state(POWER_DOWN, "pulse: cleared before the wake-up");
        after_rise();
        convert(3, 1'b1);
        check(last_code == input_code, "pulse: first code after the wake-up");
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        // reset into power-down
        rst_n = 1'b0;
        #1;
        check(data === 10'd0 && shifted === 1'b0 && valid === 1'b0, "output register cleared in reset");

        // A netlist's flops start unknown, and its gates do not read an
        // unknown phase as SLEEP, so the activity run clears the sequencer
        // at the first falling edge as the RTL does.
        if (activity) begin
            force dut.core_rst_n = 1'b0;
            @(negedge clk);
            #1 release dut.core_rst_n;
        end

        repeat (RESET_CYCLES) after_rise();
        reset_applied = 1'b1;
        check(!$isunknown(outputs), "no unknown output in reset");
        expect_state(POWER_DOWN, "in reset");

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

        // alternation at four levels, six plain and six shifted conversions
        if (activity) begin
            $dumpfile(activity_file);
            $dumpvars(0, dut);
        end
        repeat (4) convert(0, 1'b0);
        check(last_code == 300 && !last_shifted, "300 converted plain");
        vin = 700;
        repeat (3) convert(0, 1'b0);
        check(last_code == 761 && last_shifted, "700 converted shifted to 761");
        vin = 100;
        repeat (2) convert(0, 1'b0);
        check(last_code == 161 && last_shifted, "100 converted shifted to 161");
        vin = 900;
        repeat (3) convert(0, 1'b0);
        check(last_code == 900 && !last_shifted, "900 converted plain");

        // The activity run ends with the window, because $dumpoff would
        // write every signal unknown and read as half a transition each.
        if (activity) begin
            $dumpflush;
            $display("summary: checks=%0d failures=%0d", passed + failed, failed);
            $finish(0);
        end
        convert(0, 1'b0);
        check(last_code == 961 && last_shifted, "900 converted shifted to 961");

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

        // pre-load of every shifted code from 0 to 61, clamped at 0, and above
        for (int code = 0; code <= 61; code++)
            shifted_pair(code);
        shifted_pair(62);
        shifted_pair(63);
        shifted_pair(122);
        shifted_pair(700);
        convert(0, 1'b0);
        check(!last_shifted, "plain after the pre-load sweep");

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

        // reset in every cycle of a plain and of a shifted conversion
        for (int cycle = 0; cycle <= 15; cycle++) begin
            for (int want_shifted = 0; want_shifted <= 1; want_shifted++) begin
                vin = cycle * 40 + 50;
                do convert(0, 1'b0); while (last_shifted == want_shifted);
                repeat (cycle) after_rise();
                reset_and_wake($sformatf("reset in cycle %0d of a %s conversion", cycle,
                                         want_shifted ? "shifted" : "plain"));
                check(last_code == vin && !last_shifted, "first code after reset");
            end
        end

        // reset in every cycle of the wake-up conversion
        for (int edges = 0; edges <= 27; edges++) begin
            request_pd_after(10);
            convert(0, 1'b0);
            power_down_entry();
            vin = 900 - edges * 20;
            release_pin(1'b0);
            repeat (edges) after_rise();
            reset_and_wake($sformatf("reset %0d cycles after PD release", edges));
        end

        // one-cycle RST_N pulses in tracking and in the trials
        reset_pulse(2, 511);
        reset_pulse(9, 811);

        // reset in power-down is a plain reset, and mid-scale is pre-loaded
        vin = 120;
        request_pd_after(10);
        convert(0, 1'b0);
        power_down_entry();
        check(expect_preload != 512, "a code other than mid-scale is kept");
        #20 rst_n = 1'b0;
        #1;
        expect_state(POWER_DOWN, "reset in power-down");
        repeat (2 * RESET_CYCLES) begin
            after_fall();
            expect_state(POWER_DOWN, "reset in power-down, held");
        end
        expect_preload = 512;
        release_pin(1'b1);
        repeat (4) begin
            after_rise();
            expect_state(POWER_DOWN, "released in power-down, pd high");
        end
        wake_up(1'b0);
        check(last_code == 120 && !last_shifted, "first code after a reset in power-down");

        // saturation of a shifted code
        vin = 1023;
        convert(0, 1'b0);
        check(last_code == 1023 && last_shifted, "shifted code saturates at 1023");

        check(!overlap_seen, "drv_en and track never high together");
        check(!same_edge, "drv_en and track never change at one edge");
        check(!unknown_seen, "no unknown output after reset");

        $display("longest reset entry: power-down levels at rising edge %0d after RST_N", longest_entry);
        $display("summary: checks=%0d failures=%0d", passed + failed, failed);
        $finish(0);
    end

    // simulated-time limit, so that a hung sequence ends without a summary
    initial begin
        #(5_000_000);
        $display("time limit reached");
        $fatal(1);
    end

endmodule
