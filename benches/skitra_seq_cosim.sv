`timescale 1ns / 1ps

// d_cosim hands over one input and one output vector, first bridge bit first
module skitra_seq_cosim (
    input  logic [0:2] in,
    output logic [0:2] out
);

    skitra_seq sequencer (
        .ref_clk (in[0]),
        .rst_n   (in[1]),
        .wake    (in[2]),
        .bias_on (out[0]),
        .drive_on(out[1]),
        .ready   (out[2])
    );

endmodule
