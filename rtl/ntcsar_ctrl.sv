`timescale 1ns/1ps
// ============================================================================
// ntcsar_ctrl.sv  SAR conversion, wake-up and power-down sequencer
// ============================================================================

module ntcsar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       shift_en,
    input  logic       cmp,

    output logic       drv_en,
    output logic       track,
    output logic       top_samp,
    output logic [9:0] dac,
    output logic       shift_dn,
    output logic       cmp_clk,
    output logic       pd_a,
    output logic       fast,

    output logic [9:0] data,
    output logic       shifted,
    output logic       valid,
    output logic       ready
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [9:0] ALPHA     = 10'd61;
    localparam logic [9:0] MID_SCALE = 10'd512;
    localparam logic [1:0] WAKE_HOLD = 2'd3;

    // The first tracking after wake-up pulls vcm through the top switch,
    // because the plates start from the kept code. Six more cycles of
    // tracking in fast mode let vcm settle before the first sample.
    localparam logic [2:0] EXTRA_TRACK = 3'd6;

    // An entry that starts while the drivers are off spends one cycle at this
    // count, so that track falls and the top plate closes before drv_en rises.
    localparam logic [3:0] DRIVERS_ON  = 4'd15;

    typedef enum logic [1:0] {
        SLEEP   = 2'd0,
        CONVERT = 2'd1,
        ENTRY   = 2'd2
    } phase_t;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic       pd_meta, pd_sync;
    phase_t     phase, phase_next;
    logic [3:0] count, count_next;
    logic [1:0] stretch, stretch_next;
    logic [2:0] extend, extend_next;
    logic [9:0] code, code_next;
    logic       shift_now, shift_now_next;
    logic       reset_pending_next;

    logic [9:0] dac_next, data_next;
    logic       shift_dn_next, pd_a_next, fast_next;
    logic       shifted_next, valid_next, ready_next;

    // Outputs that move on both clock edges are the XOR of a rising-edge and
    // a falling-edge flop. Each edge changes at most one flop of a pair, so
    // the XOR cannot glitch.
    logic drv_rise, drv_fall, drv_next;
    logic top_rise, top_fall, top_next;
    logic track_rise, track_fall, track_next, tracking, track_allowed;
    logic cmp_rise, cmp_fall;

    assign drv_en   = drv_rise ^ drv_fall;
    assign top_samp = top_rise ^ top_fall;
    assign tracking = track_rise ^ track_fall;
    assign track    = tracking & track_allowed;
    assign cmp_clk  = cmp_rise ^ cmp_fall;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    // RST_N never clears the sequencer directly, because a conversion must be
    // left in order. It is asserted at once in rst_meta and rst_sync, taken
    // into the clock domain by stop_seen, and released through both
    // synchroniser flops. stop_seen samples an asynchronous fall, and has a
    // whole cycle to settle before the sequencer reads it.
    logic rst_meta, rst_sync, stop_seen, stop;
    logic core_rst_n, reset_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
        end
    end

    always_ff @(posedge clk)
        stop_seen <= ~rst_sync;

    assign stop = stop_seen & ~rst_sync;

    // The sequencer is cleared only in SLEEP, which it reaches at once or at
    // the end of the ordered entry of a conversion that RST_N cut. SLEEP
    // needs no order, so there the clear follows rst_sync without waiting for
    // stop_seen. It is taken at the falling edge, and an unknown phase counts
    // as SLEEP, so that in simulation the first falling edge after power-up
    // clears every flop. In silicon the flops start at random levels, which
    // may be a conversion to leave in order, so the full count below holds
    // from power-up too.
    //
    // RST_N must be held low for 16 clock cycles with the clock running,
    // because the longest entry reaches the power-down levels at the 15th
    // rising edge after RST_N falls and the clear follows half a cycle later.
    // A shorter pulse is still taken, and the entry and the clear then finish
    // after release.
    always_ff @(negedge clk) begin
        case (phase)
            CONVERT, ENTRY: core_rst_n <= 1'b1;
            default:        core_rst_n <= rst_sync & ~reset_pending;
        endcase
    end

    // RST_N turns the input switches off at once and keeps them off until
    // their pair is low, so that they never meet the drivers at power-up.
    // Nothing else moves, because the plates and the top plate then float.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            track_allowed <= 1'b0;
        else if (!tracking)
            track_allowed <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // Power-down synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer, next state at the rising edge
    // ------------------------------------------------------------------------

    logic [9:0] found, preload;
    logic       entry_in_order;

    // Levels that every ordered entry has at its count. Flops that power up
    // at random can start an entry without them, with plates above the count
    // still up, the top switch open or the analog down, and such an entry is
    // started again from its first count. An entry that began in order never
    // loses them.
    always_comb begin
        if (count == DRIVERS_ON)
            entry_in_order = !pd_a;
        else
            entry_in_order = !pd_a && drv_en && (count == 4'd0 || top_samp)
                             && (dac & ~(10'h3FF >> count)) == 10'd0
                             && count <= 4'd11 && (count != 4'd11 || shift_dn);
    end

    always_comb begin
        found   = (code & 10'b11_1111_1110) | {9'd0, ~cmp};
        preload = found;
        if (shift_now)
            preload = (found >= ALPHA) ? found - ALPHA : 10'd0;
    end

    always_comb begin
        phase_next     = phase;
        count_next     = count;
        stretch_next   = stretch;
        extend_next    = extend;
        code_next      = code;
        shift_now_next = shift_now;
        reset_pending_next = reset_pending | stop;

        dac_next       = dac;
        shift_dn_next  = shift_dn;
        pd_a_next      = pd_a;
        fast_next      = fast;
        data_next      = data;
        shifted_next   = shifted;
        valid_next     = 1'b0;
        ready_next     = ready;

        drv_next       = drv_en;
        top_next       = top_samp;
        track_next     = tracking;

        case (phase)

            // wake-up, a cycle 0 stretched to four cycles
            SLEEP: begin
                if (!pd_sync && !stop && !reset_pending) begin
                    phase_next     = CONVERT;
                    count_next     = 4'd0;
                    stretch_next   = WAKE_HOLD;
                    extend_next    = EXTRA_TRACK;
                    shift_now_next = 1'b0;
                    dac_next       = code;
                    shift_dn_next  = 1'b0;
                    pd_a_next      = 1'b0;
                    fast_next      = 1'b1;
                    drv_next       = 1'b1;
                end
            end

            CONVERT: begin
                if (stop) begin
                    phase_next = ENTRY;
                    count_next = drv_en ? 4'd0 : DRIVERS_ON;
                    pd_a_next  = 1'b0;
                    fast_next  = 1'b1;
                end else if (count == 4'd0 && stretch != 2'd0) begin
                    stretch_next = stretch - 2'd1;
                end else if (count == 4'd2 && extend != 3'd0) begin
                    extend_next = extend - 3'd1;
                end else begin
                    count_next = count + 4'd1;

                    case (count)

                        // tracking
                        4'd0: track_next = 1'b1;

                        // sampling instant
                        4'd4: begin
                            top_next  = 1'b0;
                            fast_next = 1'b0;
                        end

                        // MSB trial
                        4'd5: begin
                            drv_next      = 1'b1;
                            code_next     = 10'b10_0000_0000;
                            dac_next      = 10'b10_0000_0000;
                            shift_dn_next = shift_now;
                        end

                        // trials b8 to b0
                        4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14: begin
                            code_next[4'd15 - count] = ~cmp;
                            code_next[4'd14 - count] = 1'b1;
                            dac_next                 = code_next;
                        end

                        // code out, pre-load, next conversion or power-down
                        4'd15: begin
                            data_next     = found;
                            shifted_next  = shift_now;
                            valid_next    = 1'b1;
                            code_next     = preload;
                            dac_next      = preload;
                            shift_dn_next = 1'b0;

                            // The system may stop clk only while pd is high
                            // and ready is low, because the power-down entry
                            // below runs on the clock.
                            ready_next    = 1'b1;

                            if (pd_sync) begin
                                phase_next = ENTRY;
                                fast_next  = 1'b1;
                            end else begin
                                shift_now_next = shift_en & ~shift_now;
                            end
                        end

                        default: ;
                    endcase
                end
            end

            // Ordered power-down entry. The drivers keep the pre-load, or the
            // trial code where a reset cut the conversion, while the top
            // plate settles to VCM, then the plates go to VSS one bit a
            // cycle, MSB first, so the top plate is never pulled below VSS.
            ENTRY: begin
                count_next = count + 4'd1;
                if (!entry_in_order) begin
                    count_next = drv_en ? 4'd0 : DRIVERS_ON;
                    pd_a_next  = 1'b0;
                    fast_next  = 1'b1;
                end else if (count == DRIVERS_ON) begin
                    drv_next = 1'b1;
                end else if (count <= 4'd9) begin
                    dac_next[4'd9 - count] = 1'b0;
                end else if (count == 4'd10) begin
                    shift_dn_next = 1'b1;
                end else begin
                    phase_next = SLEEP;
                    count_next = 4'd0;
                    pd_a_next  = 1'b1;
                    drv_next   = 1'b0;
                    fast_next  = 1'b0;
                    ready_next = 1'b0;
                end
            end

            default: phase_next = SLEEP;
        endcase
    end

    // ------------------------------------------------------------------------
    // Rising-edge flops
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            phase         <= SLEEP;
            count         <= 4'd0;
            stretch       <= 2'd0;
            extend        <= 3'd0;
            code          <= MID_SCALE;
            shift_now     <= 1'b0;
            reset_pending <= 1'b0;

            dac           <= 10'd0;
            shift_dn      <= 1'b1;
            pd_a          <= 1'b1;
            fast          <= 1'b0;
            ready         <= 1'b0;

            drv_rise      <= 1'b0;
            top_rise      <= 1'b1;
            track_rise    <= 1'b0;
            cmp_rise      <= 1'b0;
        end else begin
            phase         <= phase_next;
            count         <= count_next;
            stretch       <= stretch_next;
            extend        <= extend_next;
            code          <= code_next;
            shift_now     <= shift_now_next;
            reset_pending <= reset_pending_next;

            dac           <= dac_next;
            shift_dn      <= shift_dn_next;
            pd_a          <= pd_a_next;
            fast          <= fast_next;
            ready         <= ready_next;

            drv_rise      <= drv_next ^ drv_fall;
            top_rise      <= top_next ^ top_fall;
            track_rise    <= track_next ^ track_fall;
            cmp_rise      <= cmp_fall;
        end
    end

    // output register, cleared at once because nothing analog reads it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data    <= 10'd0;
            shifted <= 1'b0;
            valid   <= 1'b0;
        end else begin
            data    <= data_next;
            shifted <= shifted_next;
            valid   <= valid_next;
        end
    end

    // ------------------------------------------------------------------------
    // Falling-edge flops
    // ------------------------------------------------------------------------

    logic in_conversion, in_entry, cycle_zero_low;

    assign in_conversion  = (phase == CONVERT);
    assign in_entry       = (phase == ENTRY);
    assign cycle_zero_low = in_conversion && count == 4'd0 && stretch == 2'd0;

    always_ff @(negedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            drv_fall   <= 1'b0;
            top_fall   <= 1'b0;
            track_fall <= 1'b0;
            cmp_fall   <= 1'b0;
        end else begin
            // drivers off, top plate to VCM
            if (cycle_zero_low)
                drv_fall <= drv_rise;
            if ((in_conversion || in_entry) && count == 4'd0 || in_entry && count == DRIVERS_ON)
                top_fall <= ~top_rise;

            // end of tracking, also where a reset cuts it
            if (in_conversion && count == 4'd5 || in_entry)
                track_fall <= track_rise;

            // latch decision
            cmp_fall <= cmp_rise ^ (in_conversion && count >= 4'd6);
        end
    end

endmodule
