// ermhold_seq with one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

module ermhold_seq_cosim (
    input  logic [2:0] in,
    output logic [2:0] out
);

    // The first node of each XSPICE vector lands on the most significant bit.
    ermhold_seq sequencer (
        .clk  (in[2]),
        .rst_n(in[1]),
        .en   (in[0]),
        .run  (out[2]),
        .init (out[1]),
        .valid(out[0])
    );

endmodule
