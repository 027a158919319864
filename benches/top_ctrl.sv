// ingamp_ctrl for the whole-channel bench's d_cosim: one input vector, one output vector
`timescale 1ns/1ps

module ingamp_ctrl_top (
    input  logic [3:0] pins_in,    // clk, rst_n, cs_n, sdi
    output logic [9:0] pins_out    // mode, trim3..trim0, offset4..offset0
);
    ingamp_ctrl ctrl (
        .clk    (pins_in[3]),
        .rst_n  (pins_in[2]),
        .cs_n   (pins_in[1]),
        .sdi    (pins_in[0]),
        .mode   (pins_out[9]),
        .trim   (pins_out[8:5]),
        .offset (pins_out[4:0])
    );
endmodule
