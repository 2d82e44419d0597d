// ----------------------------------------------------------------------------
// sequencer_cosim.sv  single-vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [8:0] in,
    output wire [7:0] out
);

    // d_cosim vector order
    //   in  = {code[5:0], en, rst_n, clk}
    //   out = {ready, bias_en, att[5:0]}
    logic [8:0] held;

    // The adc bridge reports an unknown level between its two thresholds, and
    // 0 -> x -> 1 would clock every flop twice. Each input bit therefore keeps
    // its last known level, which turns the two thresholds into a hysteresis.
    always @(in)
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (in[bit_index] === 1'b0 || in[bit_index] === 1'b1)
                held[bit_index] = in[bit_index];

    sequencer core (
        .clk     (held[0]),
        .rst_n   (held[1]),
        .en      (held[2]),
        .code    (held[8:3]),
        .att     (out[5:0]),
        .bias_en (out[6]),
        .ready   (out[7])
    );

endmodule
