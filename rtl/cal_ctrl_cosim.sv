// cal_ctrl_cosim: the d_cosim wrapper of cal_ctrl for ngspice's Icarus interface (ivlng).
// One input vector and one output vector, so the port order that ngspice sees is fixed here:
//   in  = {clk, rst_n, pd, warm, dec}
//   out = {b[3], b[2], b[1], b[0], stb, trk, done, az}
// az is appended last, so the other outputs keep their places in the deck's node list.
`timescale 1ns / 1ps
module cal_ctrl_cosim #(
    parameter int unsigned N_WAIT = 16
) (
    input  logic [4:0] in,
    output logic [7:0] out
);
    logic [3:0] b;
    logic       stb, trk, done, az;

    cal_ctrl #(.N_WAIT(N_WAIT)) u_ctrl (
        .clk  (in[4]),
        .rst_n(in[3]),
        .pd   (in[2]),
        .warm (in[1]),
        .dec  (in[0]),
        .b    (b),
        .stb  (stb),
        .trk  (trk),
        .done (done),
        .az   (az)
    );

    assign out = {b, stb, trk, done, az};
endmodule
