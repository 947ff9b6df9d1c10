`timescale 1ns/1ps
// ============================================================================
// ntcsar_ctrl_reset_tb.sv  reset from unknown and from random flop states
// ============================================================================

module ntcsar_ctrl_reset_tb;

    localparam real PERIOD       = 125.0;
    localparam int  ALPHA        = 61;
    localparam int  SETTLE       = 10;
    localparam int  RESET_CYCLES = 16;
    localparam int  DRAWS        = 32;
    localparam int  WAKE_CYCLES  = 40;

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
    // Random flop states
    // ------------------------------------------------------------------------

    // Every flop of the design, in one word. Silicon powers up with these at
    // random levels and RST_N low.
    typedef struct packed {
        logic       rst_meta, rst_sync, stop_seen, core_rst_n, track_allowed, pd_meta, pd_sync;
        logic [1:0] phase;
        logic [3:0] count;
        logic [1:0] stretch;
        logic [2:0] extend;
        logic [9:0] code;
        logic       shift_now, reset_pending;
        logic [9:0] dac;
        logic       shift_dn, pd_a, fast, ready;
        logic       drv_rise, top_rise, track_rise, cmp_rise;
        logic [9:0] data;
        logic       shifted, valid;
        logic       drv_fall, top_fall, track_fall, cmp_fall;
    } flops_t;

    function automatic flops_t flops();
        return {dut.rst_meta, dut.rst_sync, dut.stop_seen, dut.core_rst_n, dut.track_allowed,
                dut.pd_meta, dut.pd_sync, dut.phase, dut.count, dut.stretch, dut.extend, dut.code,
                dut.shift_now, dut.reset_pending, dut.dac, dut.shift_dn, dut.pd_a, dut.fast, dut.ready,
                dut.drv_rise, dut.top_rise, dut.track_rise, dut.cmp_rise, dut.data, dut.shifted,
                dut.valid, dut.drv_fall, dut.top_fall, dut.track_fall, dut.cmp_fall};
    endfunction

    // The state that RST_N leaves: synchronisers and sequencer cleared,
    // pd_sync high, code at mid-scale and the analog at power-down levels.
    function automatic flops_t cleared();
        flops_t state = '0;
        state.stop_seen = 1'b1;
        state.pd_meta   = 1'b1;
        state.pd_sync   = 1'b1;
        state.code      = 10'd512;
        state.shift_dn  = 1'b1;
        state.pd_a      = 1'b1;
        state.top_rise  = 1'b1;
        return state;
    endfunction

    // A forced variable keeps its value after release until the design next
    // writes it, which sets a flop as a deposit would.
    // The forced values must be static, so the drawn state is held here.
    `define DEPOSIT(name, value) begin force dut.name = value; release dut.name; end

    flops_t state;

    task deposit();
        `DEPOSIT(core_rst_n, 1'b1)
        `DEPOSIT(rst_meta, state.rst_meta)
        `DEPOSIT(rst_sync, state.rst_sync)
        `DEPOSIT(stop_seen, state.stop_seen)
        `DEPOSIT(track_allowed, state.track_allowed)
        `DEPOSIT(pd_meta, state.pd_meta)
        `DEPOSIT(pd_sync, state.pd_sync)

        // The phase is an enumeration, which takes no plain vector, and 3 is
        // a level that silicon can start at, so its bits are set one by one.
        `DEPOSIT(phase[0], state.phase[0])
        `DEPOSIT(phase[1], state.phase[1])

        `DEPOSIT(count, state.count)
        `DEPOSIT(stretch, state.stretch)
        `DEPOSIT(extend, state.extend)
        `DEPOSIT(code, state.code)
        `DEPOSIT(shift_now, state.shift_now)
        `DEPOSIT(reset_pending, state.reset_pending)
        `DEPOSIT(dac, state.dac)
        `DEPOSIT(shift_dn, state.shift_dn)
        `DEPOSIT(pd_a, state.pd_a)
        `DEPOSIT(fast, state.fast)
        `DEPOSIT(ready, state.ready)
        `DEPOSIT(drv_rise, state.drv_rise)
        `DEPOSIT(top_rise, state.top_rise)
        `DEPOSIT(track_rise, state.track_rise)
        `DEPOSIT(cmp_rise, state.cmp_rise)
        `DEPOSIT(data, state.data)
        `DEPOSIT(shifted, state.shifted)
        `DEPOSIT(valid, state.valid)
        `DEPOSIT(drv_fall, state.drv_fall)
        `DEPOSIT(top_fall, state.top_fall)
        `DEPOSIT(track_fall, state.track_fall)
        `DEPOSIT(cmp_fall, state.cmp_fall)

        // last, so that a low level clears the sequencer as it would at once
        `DEPOSIT(core_rst_n, state.core_rst_n)
    endtask

    // ------------------------------------------------------------------------
    // Entry order
    // ------------------------------------------------------------------------

    `include "ntcsar_levels.svh"

    // Rules of the ordered entry between two half cycles, as the logic
    // testbench holds a reset entry to them. Returns the first one broken.
    function automatic string order_broken(input levels_t previous, input levels_t current);
        logic [9:0] dropped = previous.dac & ~current.dac;
        logic [9:0] kept    = previous.dac & current.dac;
        logic [9:0] raised  = current.dac & ~previous.dac;
        bit         moved   = dropped != 10'd0 || current.shift_dn && !previous.shift_dn
                              || current.drv_en && !previous.drv_en;

        if (raised != 10'd0 || previous.shift_dn && !current.shift_dn)
            return "a plate rose";
        if ($countones(dropped) > 1 || dropped != 10'd0 && kept > dropped)
            return "plates not cleared one a cycle, MSB first";
        if (moved && !(previous.top_samp && current.top_samp && !current.pd_a && !previous.track))
            return "a plate moved with the top switch open or VCM down";
        if (current.cmp_clk)
            return "cmp_clk high";
        if (current.pd_a && !previous.pd_a && !(previous.dac == 10'd0 && previous.shift_dn && current.top_samp))
            return "pd_a rose before the plates were at VSS";
        return "";
    endfunction

    // ------------------------------------------------------------------------
    // Draws
    // ------------------------------------------------------------------------

    int    seed         = 1;
    int    failed_draws = 0;
    string fault;

    task automatic note(input string reason);
        if (fault == "")
            fault = $sformatf("%s at %0.1f ns", reason, $realtime);
    endtask

    // One power-up: the flops are set to the drawn state with RST_N falling
    // at the same instant, RST_N is held for its 16 cycles, then released
    // with pd as drawn. A channel that wakes must give the input's code and
    // then enter power-down when pd rises.
    task automatic draw(input int index, input flops_t drawn, input bit pd_low, input bit after_rise);
        string   name = $sformatf("draw %0d (phase %0d, count %0d, dac %0d, core_rst_n %b, pd %b)",
                                  index, drawn.phase, drawn.count, drawn.dac, drawn.core_rst_n, !pd_low);
        levels_t previous, current;
        int      rising = 0;
        int      cycles;
        string   broken;

        fault = "";
        if (after_rise)
            @(posedge clk);
        else
            @(negedge clk);
        #30;
        pd = !pd_low;
        ntcsar_ctrl_reset_tb.state = drawn;
        deposit();
        rst_n = 1'b0;
        #1;
        check_outputs(name);
        previous = observed();

        for (int half = 1; half <= 2 * RESET_CYCLES; half++) begin
            if ((half % 2 == 1) == after_rise) begin
                @(negedge clk);
            end else begin
                @(posedge clk);
                rising++;
            end
            #(SETTLE);
            check_outputs(name);
            current = observed();
            if ($isunknown(current))
                note("unknown output");
            else if (rising >= 2) begin
                broken = order_broken(previous, current);
                if (broken != "")
                    note($sformatf("%s\n  before %s\n  after  %s", broken, describe(previous), describe(current)));
            end
            previous = current;
        end

        if (observed() !== POWER_DOWN)
            note("power-down levels not reached");
        if (flops() !== cleared())
            note($sformatf("flops not cleared, %b", flops()));
        check_cycles(4, name);
        if (observed() !== POWER_DOWN || flops() !== cleared())
            note("not held cleared");

        #20 rst_n = 1'b1;
        if (pd_low) begin
            cycles = 0;
            while (valid !== 1'b1 && cycles < WAKE_CYCLES) begin
                check_cycles(1, name);
                cycles++;
            end
            if (valid !== 1'b1 || data !== 10'd700 || shifted !== 1'b0)
                note($sformatf("first code after release: valid %b data %0d shifted %b, want 700 plain",
                               valid, data, shifted));
            #20 pd = 1'b1;
            cycles = 0;
            while (ready !== 1'b0 && cycles < WAKE_CYCLES) begin
                check_cycles(1, name);
                cycles++;
            end
            check_cycles(2, name);
        end else begin
            check_cycles(8, name);
        end
        if (observed() !== POWER_DOWN)
            note("power-down levels not kept after release");

        if (fault != "") begin
            failed_draws++;
            $display("draw failed: %s: %s", name, fault);
        end
    endtask

    // The first draws start inside a conversion and inside an entry, with
    // the count in mid-sequence. core_rst_n starts high in them, because a
    // low level clears the sequencer at once. The rest draw every flop
    // freely.
    task automatic random_draws();
        flops_t drawn;

        for (int index = 0; index < DRAWS; index++) begin
            drawn = {$random(seed), $random(seed)};
            if (index < 8) begin
                drawn.phase      = 2'd1;
                drawn.count      = 4'd3 + 4'($unsigned($random(seed)) % 10);
                drawn.core_rst_n = 1'b1;
            end else if (index < 16) begin
                drawn.phase      = 2'd2;
                drawn.count      = 4'd2 + 4'($unsigned($random(seed)) % 8);
                drawn.core_rst_n = 1'b1;
            end
            draw(index, drawn, $random(seed) & 1, index % 2 == 0);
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

        // power-up from random flop states
        #20 pd = 1'b1;
        check_cycles(40, "entering power-down");
        random_draws();

        $display("summary: checks=%0d unknowns=%0d draws=%0d failed_draws=%0d",
                 checks, unknowns, DRAWS, failed_draws);
        $finish(0);
    end

    // simulated-time limit, so that a hung run ends without a summary
    initial begin
        #(1_000_000);
        $display("time limit reached");
        $fatal(1);
    end

endmodule
