// ============================================================================
// ntcsar_levels.svh  output levels of the conversion control, observed
// ============================================================================
// Included inside a testbench module that declares the control's outputs.

typedef struct packed {
    logic       drv_en, track, top_samp;
    logic [9:0] dac;
    logic       shift_dn, cmp_clk, pd_a, fast, valid, ready;
} levels_t;

// drv_en, track, top_samp, dac, shift_dn, cmp_clk, pd_a, fast, valid, ready
localparam levels_t POWER_DOWN = {1'b0, 1'b0, 1'b1, 10'd0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};

function automatic levels_t observed();
    return {drv_en, track, top_samp, dac, shift_dn, cmp_clk, pd_a, fast, valid, ready};
endfunction

function automatic string describe(input levels_t value);
    return $sformatf("drv_en %b track %b top_samp %b dac %0d shift_dn %b cmp_clk %b pd_a %b fast %b valid %b ready %b",
                     value.drv_en, value.track, value.top_samp, value.dac, value.shift_dn,
                     value.cmp_clk, value.pd_a, value.fast, value.valid, value.ready);
endfunction
