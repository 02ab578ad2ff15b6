// TRNG controller for d_cosim

`timescale 1ns / 1ps

// d_cosim maps the most significant bit of each vector to its first node:
// ins is [DEC3 DEC2 DEC1 DEC0 RAW EN RST_N CK_SLOW], outs is [ALARM VALID BIT].
module trng_ctrl_cosim (
    input  logic [7:0] ins,
    output logic [2:0] outs
);

    trng_ctrl ctrl (
        .clk    (ins[0]),
        .rst_n  (ins[1]),
        .en     (ins[2]),
        .raw    (ins[3]),
        .dec    (ins[7:4]),
        .bit_out(outs[0]),
        .valid  (outs[1]),
        .alarm  (outs[2])
    );

endmodule
