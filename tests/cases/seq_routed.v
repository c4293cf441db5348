// Routed-style sequencer netlist: every port, a few kit cells in the form that the flow writes
module seq (clk,
    len,
    pre_n,
    rdy,
    re,
    ret,
    rwlen,
    we,
    wen,
    wwlen,
    a,
    aq,
    d,
    dq);
 input clk;
 output len;
 output pre_n;
 output rdy;
 input re;
 input ret;
 output rwlen;
 input we;
 output wen;
 output wwlen;
 input [3:0] a;
 output [3:0] aq;
 input [15:0] d;
 output [15:0] dq;

 wire _01_;
 wire _02_;
 wire clknet_0_clk;
 wire net;
 wire net1;
 wire net2;
 wire net5;
 wire net6;
 wire woke;
 wire wr;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_buf_1 input1 (.A(ret),
    .X(net1));
 sg13g2_inv_1 _10_ (.A(net1),
    .Y(_01_));
 sg13g2_dlygate4sd3_1 hold2 (.A(we),
    .X(net2));
 sg13g2_antennanp ANTENNA_1 (.A(we));
 sg13g2_dfrbpq_1 \woke$_DFF_PP0_  (.RESET_B(_01_),
    .D(net),
    .Q(woke),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \woke$_DFF_PP0__1  (.L_HI(net));
 sg13g2_and2_1 _11_ (.A(woke),
    .B(net2),
    .X(_02_));
 sg13g2_dfrbpq_1 \wr$_DFF_PP0_  (.RESET_B(_01_),
    .D(_02_),
    .Q(wr),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output3 (.A(woke),
    .X(rdy));
 sg13g2_buf_1 output4 (.A(wr),
    .X(wwlen));
 sg13g2_buf_1 input5 (.A(a[2]),
    .X(net5));
 sg13g2_dfrbpq_1 \aq[2]$_DFF_PP0_  (.RESET_B(_01_),
    .D(net5),
    .Q(net6),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output7 (.A(net6),
    .X(aq[2]));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_1_0 ();
 sg13g2_decap_8 FILLER_1_4 ();
 assign wen = wwlen;
endmodule
