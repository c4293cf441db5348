* Blarik: the whole memory (wiring only; .included by decks, never listed).
* Ports, index ascending: CLK RET WE RE A0..3 D0..15 Q0..15 RDY VDD VSS. Q is the read word, RDY is ready.
*
* Clock gate, the kit's static standard cells on VDD (no clocked cell, so a running clock draws only
* leakage and coupling while RET is high):
*   s    = NOR2(CLK, RET)           high only while the clock is low and RET is low
*   en   = NOR2(RET, enb)           a set-reset latch: set by s, cleared at once by RET
*   enb  = NOR2(s, en)
*   GCLK = AND2(CLK, en)            CLK in the NAND stack next to the output, en next to ground
* So GCLK passes no edge that began before RET fell: after wake the gate enables only once CLK has been low
* with RET low, and RET rising cuts the clock at once (the sequencer is reset in the same instant).
*
* The sequencer (rtl/seq.sv) runs under ngspice's d_cosim with Icarus. Each deck that includes this file
* defines three models: blarik_seq (d_cosim of the compiled rtl/seq_cosim.sv, with its delay set),
* blarik_adc (adc_bridge, thresholds at half the run's vdd, delays set) and blarik_dac (dac_bridge, high
* level = the run's vdd, 100 ps edges). The sequencer's outputs drive the kit's buffers on VDD, so every control
* that reaches the core swings with VDD.
.subckt blarik CLK RET WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDD VSS
XG1 s    CLK RET VDD VSS sg13g2_nor2_1
XG2 en   RET enb VDD VSS sg13g2_nor2_1
XG3 enb  s   en  VDD VSS sg13g2_nor2_1
XG4 GCLK CLK en  VDD VSS sg13g2_and2_1
* into the sequencer: node lists are most significant bit first (see rtl/seq_cosim.sv)
AIN [D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 A3 A2 A1 A0 RE WE RET GCLK] [d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d a3_d a2_d a1_d a0_d re_d we_d ret_d gclk_d] blarik_adc
ASEQ [d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d a3_d a2_d a1_d a0_d re_d we_d ret_d gclk_d] [rdy_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d aq3_d aq2_d aq1_d aq0_d len_d wen_d wwlen_d rwlen_d pre_n_d] blarik_seq
AOUT [rdy_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d aq3_d aq2_d aq1_d aq0_d len_d wen_d wwlen_d rwlen_d pre_n_d] [rdy_a dq15_a dq14_a dq13_a dq12_a dq11_a dq10_a dq9_a dq8_a dq7_a dq6_a dq5_a dq4_a dq3_a dq2_a dq1_a dq0_a aq3_a aq2_a aq1_a aq0_a len_a wen_a wwlen_a rwlen_a pre_n_a] blarik_dac
* output buffers on VDD: buf_4 for the lines that run across all 16 columns (PRE_N, LEN, WEN: 16 gate loads
* and 50 um of wire), buf_2 for the decoder's and assist's inputs, buf_1 for data and ready
XBpre PRE_N pre_n_a VDD VSS sg13g2_buf_4
XBlen LEN   len_a   VDD VSS sg13g2_buf_4
XBwen WEN   wen_a   VDD VSS sg13g2_buf_4
XBrwl RWLEN rwlen_a VDD VSS sg13g2_buf_2
XBwwl WWLEN wwlen_a VDD VSS sg13g2_buf_2
XBa0  AQ0 aq0_a VDD VSS sg13g2_buf_2
XBa1  AQ1 aq1_a VDD VSS sg13g2_buf_2
XBa2  AQ2 aq2_a VDD VSS sg13g2_buf_2
XBa3  AQ3 aq3_a VDD VSS sg13g2_buf_2
XBd0  DQ0 dq0_a VDD VSS sg13g2_buf_1
XBd1  DQ1 dq1_a VDD VSS sg13g2_buf_1
XBd2  DQ2 dq2_a VDD VSS sg13g2_buf_1
XBd3  DQ3 dq3_a VDD VSS sg13g2_buf_1
XBd4  DQ4 dq4_a VDD VSS sg13g2_buf_1
XBd5  DQ5 dq5_a VDD VSS sg13g2_buf_1
XBd6  DQ6 dq6_a VDD VSS sg13g2_buf_1
XBd7  DQ7 dq7_a VDD VSS sg13g2_buf_1
XBd8  DQ8 dq8_a VDD VSS sg13g2_buf_1
XBd9  DQ9 dq9_a VDD VSS sg13g2_buf_1
XBd10 DQ10 dq10_a VDD VSS sg13g2_buf_1
XBd11 DQ11 dq11_a VDD VSS sg13g2_buf_1
XBd12 DQ12 dq12_a VDD VSS sg13g2_buf_1
XBd13 DQ13 dq13_a VDD VSS sg13g2_buf_1
XBd14 DQ14 dq14_a VDD VSS sg13g2_buf_1
XBd15 DQ15 dq15_a VDD VSS sg13g2_buf_1
XBrdy RDY rdy_a VDD VSS sg13g2_buf_1
XCORE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RWLEN WWLEN WEN PRE_N LEN RET VDD VSS core
.ends blarik
