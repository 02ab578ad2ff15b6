// TRNG controller for d_cosim

`timescale 1ns / 1ps

// d_cosim maps the most significant bit of each vector to its first node:
// ins is [DEC3 DEC2 DEC1 DEC0 RAW EN RST_N RING CK_SLOW], outs is
// [ALARM VALID BIT EN_CORE].
module trng_ctrl_cosim (
    input  logic [8:0] ins,
    output logic [3:0] outs
);

    trng_ctrl ctrl (
        .clk    (ins[0]),
        .ring   (ins[1]),
        .rst_n  (ins[2]),
        .en     (ins[3]),
        .raw    (ins[4]),
        .dec    (ins[8:5]),
        .en_core(outs[0]),
        .bit_out(outs[1]),
        .valid  (outs[2]),
        .alarm  (outs[3])
    );

endmodule
