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

    logic [9:0] dac_next, data_next;
    logic       shift_dn_next, pd_a_next, fast_next;
    logic       shifted_next, valid_next, ready_next;

    // Outputs that move on both clock edges are the XOR of a rising-edge and
    // a falling-edge flop. Each edge changes at most one flop of a pair, so
    // the XOR cannot glitch.
    logic drv_rise, drv_fall, drv_next;
    logic top_rise, top_fall, top_next;
    logic track_rise, track_fall, track_next;
    logic cmp_rise, cmp_fall;

    assign drv_en   = drv_rise ^ drv_fall;
    assign top_samp = top_rise ^ top_fall;
    assign track    = track_rise ^ track_fall;
    assign cmp_clk  = cmp_rise ^ cmp_fall;

    // ------------------------------------------------------------------------
    // Power-down synchroniser
    // ------------------------------------------------------------------------

    // Reset is released without a synchroniser. Both flops reset high, so the
    // sequencer holds its reset state on the first edge after release and a
    // recovery violation there is harmless.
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
        track_next     = track;

        case (phase)

            // wake-up, a cycle 0 stretched to four cycles
            SLEEP: begin
                if (!pd_sync) begin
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
                if (count == 4'd0 && stretch != 2'd0) begin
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

            // Ordered power-down entry. The drivers keep the pre-load while
            // the top plate settles to VCM, then the plates go to VSS one bit
            // a cycle, MSB first, so the top plate is never pulled below VSS.
            ENTRY: begin
                count_next = count + 4'd1;
                if (count <= 4'd9) begin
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= SLEEP;
            count      <= 4'd0;
            stretch    <= 2'd0;
            extend     <= 3'd0;
            code       <= MID_SCALE;
            shift_now  <= 1'b0;

            dac        <= 10'd0;
            shift_dn   <= 1'b1;
            pd_a       <= 1'b1;
            fast       <= 1'b0;
            data       <= 10'd0;
            shifted    <= 1'b0;
            valid      <= 1'b0;
            ready      <= 1'b0;

            drv_rise   <= 1'b0;
            top_rise   <= 1'b1;
            track_rise <= 1'b0;
            cmp_rise   <= 1'b0;
        end else begin
            phase      <= phase_next;
            count      <= count_next;
            stretch    <= stretch_next;
            extend     <= extend_next;
            code       <= code_next;
            shift_now  <= shift_now_next;

            dac        <= dac_next;
            shift_dn   <= shift_dn_next;
            pd_a       <= pd_a_next;
            fast       <= fast_next;
            data       <= data_next;
            shifted    <= shifted_next;
            valid      <= valid_next;
            ready      <= ready_next;

            drv_rise   <= drv_next ^ drv_fall;
            top_rise   <= top_next ^ top_fall;
            track_rise <= track_next ^ track_fall;
            cmp_rise   <= cmp_fall;
        end
    end

    // ------------------------------------------------------------------------
    // Falling-edge flops
    // ------------------------------------------------------------------------

    logic in_conversion, cycle_zero_low;

    assign in_conversion  = (phase == CONVERT);
    assign cycle_zero_low = in_conversion && count == 4'd0 && stretch == 2'd0;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drv_fall   <= 1'b0;
            top_fall   <= 1'b0;
            track_fall <= 1'b0;
            cmp_fall   <= 1'b0;
        end else begin
            // drivers off, top plate to VCM
            if (cycle_zero_low)
                drv_fall <= drv_rise;
            if ((in_conversion || phase == ENTRY) && count == 4'd0)
                top_fall <= ~top_rise;

            // end of tracking
            if (in_conversion && count == 4'd5)
                track_fall <= track_rise;

            // latch decision
            cmp_fall <= cmp_rise ^ (in_conversion && count >= 4'd6);
        end
    end

endmodule
