* Blarik top
.subckt blarik CLK RET WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDD VSS

* clock gate and retention request, always on: GCLK gives whole pulses or none, REQ holds RET until ISO
XCG CLK RET ISO GCLK REQ VDD VSS clkgate

* retention controller and switch, always on
XPC REQ ISO VDDP VDD VSS pwrctl
XIB ISOB ISO VDD VSS sg13g2_inv_2

* The core's RET follows ISO, so a read registered before RET completes: until ISO rises its wordline
* and sense run as in any cycle. The read peripheries, the decoder and their wiring (about 300 fF)
* hang on this buffer.
XRB RETI ISO VDD VSS sg13g2_buf_4

* sequencer on VDDP, reset by ISO: the kit's cells (build/seq/seq_gates.spice) or the RTL under d_cosim (rtl/seq_cosim.spice)
XSEQ GCLK ISO WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 pre_n_s rwlen_s wwlen_s wen_s len_s aq0_s aq1_s aq2_s aq3_s dq0_s dq1_s dq2_s dq3_s dq4_s dq5_s dq6_s dq7_s dq8_s dq9_s dq10_s dq11_s dq12_s dq13_s dq14_s dq15_s rdy_s VDDP VSS seq

* control buffers on VDDP: buf_4 for the lines across all 16 columns, buf_2 for decoder and assist
XBpre PRE_N pre_n_s VDDP VSS sg13g2_buf_4
XBlen LEN   len_s   VDDP VSS sg13g2_buf_4
XBwen WEN   wen_a   VDDP VSS sg13g2_buf_4
* WEN rises one delay gate late (about 0.8 ns, as long as WWLEN takes to make CLR) and falls at once:
* drivers enabled ahead of CLR would charge one bitline of each column only for CLR to discharge it
XDwen wen_d wen_s VDDP VSS sg13g2_dlygate4sd3_1
XAwen wen_a wen_s wen_d VDDP VSS sg13g2_and2_1
XBrwl RWLEN rwlen_s VDDP VSS sg13g2_buf_2
XBwwl WWLEN wwlen_s VDDP VSS sg13g2_buf_2
XBa0  AQ0 aq0_s VDDP VSS sg13g2_buf_2
XBa1  AQ1 aq1_s VDDP VSS sg13g2_buf_2
XBa2  AQ2 aq2_s VDDP VSS sg13g2_buf_2
XBa3  AQ3 aq3_s VDDP VSS sg13g2_buf_2
XBd0 DQ0 dq0_s VDDP VSS sg13g2_buf_1
XBd1 DQ1 dq1_s VDDP VSS sg13g2_buf_1
XBd2 DQ2 dq2_s VDDP VSS sg13g2_buf_1
XBd3 DQ3 dq3_s VDDP VSS sg13g2_buf_1
XBd4 DQ4 dq4_s VDDP VSS sg13g2_buf_1
XBd5 DQ5 dq5_s VDDP VSS sg13g2_buf_1
XBd6 DQ6 dq6_s VDDP VSS sg13g2_buf_1
XBd7 DQ7 dq7_s VDDP VSS sg13g2_buf_1
XBd8 DQ8 dq8_s VDDP VSS sg13g2_buf_1
XBd9 DQ9 dq9_s VDDP VSS sg13g2_buf_1
XBd10 DQ10 dq10_s VDDP VSS sg13g2_buf_1
XBd11 DQ11 dq11_s VDDP VSS sg13g2_buf_1
XBd12 DQ12 dq12_s VDDP VSS sg13g2_buf_1
XBd13 DQ13 dq13_s VDDP VSS sg13g2_buf_1
XBd14 DQ14 dq14_s VDDP VSS sg13g2_buf_1
XBd15 DQ15 dq15_s VDDP VSS sg13g2_buf_1

* output isolation, always on: Q and RDY low while ISO is high
XIQ0 Q0 QI0 ISOB VDD VSS sg13g2_and2_1
XIQ1 Q1 QI1 ISOB VDD VSS sg13g2_and2_1
XIQ2 Q2 QI2 ISOB VDD VSS sg13g2_and2_1
XIQ3 Q3 QI3 ISOB VDD VSS sg13g2_and2_1
XIQ4 Q4 QI4 ISOB VDD VSS sg13g2_and2_1
XIQ5 Q5 QI5 ISOB VDD VSS sg13g2_and2_1
XIQ6 Q6 QI6 ISOB VDD VSS sg13g2_and2_1
XIQ7 Q7 QI7 ISOB VDD VSS sg13g2_and2_1
XIQ8 Q8 QI8 ISOB VDD VSS sg13g2_and2_1
XIQ9 Q9 QI9 ISOB VDD VSS sg13g2_and2_1
XIQ10 Q10 QI10 ISOB VDD VSS sg13g2_and2_1
XIQ11 Q11 QI11 ISOB VDD VSS sg13g2_and2_1
XIQ12 Q12 QI12 ISOB VDD VSS sg13g2_and2_1
XIQ13 Q13 QI13 ISOB VDD VSS sg13g2_and2_1
XIQ14 Q14 QI14 ISOB VDD VSS sg13g2_and2_1
XIQ15 Q15 QI15 ISOB VDD VSS sg13g2_and2_1
XIR RDY rdy_s ISOB VDD VSS sg13g2_and2_1

XCORE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 QI0 QI1 QI2 QI3 QI4 QI5 QI6 QI7 QI8 QI9 QI10 QI11 QI12 QI13 QI14 QI15 RWLEN WWLEN WEN PRE_N LEN RETI ISO VDDP VDD VSS core
.ends blarik
