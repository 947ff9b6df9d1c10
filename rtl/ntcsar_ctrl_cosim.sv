`timescale 1ns/1ps
// ============================================================================
// ntcsar_ctrl_cosim.sv  ntcsar_ctrl with vector ports for d_cosim
// ============================================================================

// d_cosim lists the bits of a vector MSB first, so the instance card names
// the nodes in the order of this table, from bit 4 and from bit 29.
//
//   pins_in  signal      pins_out   signal
//   4        clk         29         drv_en
//   3        rst_n       28         track
//   2        pd          27         top_samp
//   1        shift_en    26 to 17   dac[9:0]
//   0        cmp         16         shift_dn
//                        15         cmp_clk
//                        14         pd_a
//                        13         fast
//                        12 to 3    data[9:0]
//                        2          shifted
//                        1          valid
//                        0          ready

module ntcsar_ctrl_cosim (
    input  logic [4:0]  pins_in,
    output logic [29:0] pins_out
);

    // An adc_bridge reports an input between its thresholds as unknown, and
    // 0 to x to 1 is two rising edges in Verilog. clk, rst_n, pd and shift_en
    // therefore keep their last known level. cmp passes unknown through, so an
    // undecided comparator shows as unknown code bits.
    logic [3:0] held;

    always @(pins_in)
        for (int index = 1; index <= 4; index++)
            if (!$isunknown(pins_in[index]))
                held[index - 1] = pins_in[index];

    ntcsar_ctrl core (
        .clk      (held[3]),
        .rst_n    (held[2]),
        .pd       (held[1]),
        .shift_en (held[0]),
        .cmp      (pins_in[0]),
        .drv_en   (pins_out[29]),
        .track    (pins_out[28]),
        .top_samp (pins_out[27]),
        .dac      (pins_out[26:17]),
        .shift_dn (pins_out[16]),
        .cmp_clk  (pins_out[15]),
        .pd_a     (pins_out[14]),
        .fast     (pins_out[13]),
        .data     (pins_out[12:3]),
        .shifted  (pins_out[2]),
        .valid    (pins_out[1]),
        .ready    (pins_out[0])
    );

endmodule
