// Blarik sequencer as ngspice's d_cosim sees it: one input vector and one output vector, so that the
// order of the bridge nodes in the whole-circuit decks is fixed here and nowhere else. Simulation only.
// d_cosim lists a vector's nodes most significant bit first (checked with ngspice 45 and Icarus 13:
// an instance [n3 n2 n1 n0] maps n0 to bit 0).
//   in  = {d[15:0], a[3:0], re, we, ret, clk}                  (bit 0 is clk)
//   out = {rdy, dq[15:0], aq[3:0], len, wen, wwlen, rwlen, pre_n} (bit 0 is pre_n)
`timescale 1ns / 1ps
module seq_cosim (
    input  logic [23:0] in,
    output logic [25:0] out
);
    seq u_seq (
        .clk  (in[0]),
        .ret  (in[1]),
        .we   (in[2]),
        .re   (in[3]),
        .a    (in[7:4]),
        .d    (in[23:8]),
        .pre_n(out[0]),
        .rwlen(out[1]),
        .wwlen(out[2]),
        .wen  (out[3]),
        .len  (out[4]),
        .aq   (out[8:5]),
        .dq   (out[24:9]),
        .rdy  (out[25])
    );
endmodule
