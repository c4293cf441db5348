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
    // The bridges give x while an input is between their thresholds. Verilog takes 0 -> x and x -> 1 as
    // two rising edges, which clocked every flop twice an edge; each bit here keeps its last known level
    // instead, as a Schmitt input does. known starts low and first takes the inputs 1 ps in, so a ret
    // already high at the start gives the flops the rising edge that Verilog's asynchronous reset needs
    // (the kit's flops reset on the level).
    logic [23:0] known = '0;

    function automatic void take();
        for (int i = 0; i < 24; i++)
            if (in[i] === 1'b0 || in[i] === 1'b1) known[i] = in[i];
    endfunction

    initial #0.001 take();
    always @(in) take();

    seq u_seq (
        .clk  (known[0]),
        .ret  (known[1]),
        .we   (known[2]),
        .re   (known[3]),
        .a    (known[7:4]),
        .d    (known[23:8]),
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
