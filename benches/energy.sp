* energy: one row write plus one row read at 0.8 V, 50 MHz, from the supply, sequencer excluded
* The core (array, row decoder, write assist) from a .ic state. Its controls come as the sequencer gives them
* (rtl/seq.sv: aq, dq and wen 200 ps after a rising edge, pre_n = /clk, rwlen = len and wwlen = clock low of
* a read or write cycle), through the kit's buffers on their own supply VSEQ: the sequencer is excluded by
* the row's definition, so its drivers' charge is not counted.
* Worst pattern: the write flips all 16 bits of row 3 (0x0000 to 0xFFFF; the collapse discharges the whole row
* whatever the data), the read takes row 9 holding 0xFFFF (every read bitline discharges), and the precharge
* of the next clock-high phase, which restores those bitlines, is counted with the read.
* e_wr_rd_pj = VDD charge times VDD over the three cycles, less the leakage of an idle window of the same
* length. Also printed: e_idle_pj (that leakage share) and the read-back check rd_ok (16 when Q = 0xFFFF).
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/array.spice"
.include "$ROOT/cells/core.spice"
VDD  VDD  0 {vdd}
VSEQ VSEQ 0 {vdd}
* the access supply as a number for the checks (read as @vsupref[dc])
Vsupref supref 0 {vdd}
Rsupref supref 0 1meg
* cycle edges (ns): write cycle from 50, read cycle from 70, precharge cycle from 90, end at 110
VPRE  pre_s   0 PWL(0n {0*vdd} 40n {0*vdd} 40.15n {1*vdd} 50.2n {1*vdd} 50.35n {0*vdd} 60.2n {0*vdd} 60.35n {1*vdd} 70.2n {1*vdd} 70.35n {0*vdd} 80.2n {0*vdd} 80.35n {1*vdd} 90.2n {1*vdd} 90.35n {0*vdd} 100.2n {0*vdd} 100.35n {1*vdd})
VWEN  wen_s   0 PWL(0n {0*vdd} 50.2n {0*vdd} 50.35n {1*vdd} 70.2n {1*vdd} 70.35n {0*vdd})
VWWL  wwlen_s 0 PWL(0n {0*vdd} 60.2n {0*vdd} 60.35n {1*vdd} 70.2n {1*vdd} 70.35n {0*vdd})
VRWL  rwlen_s 0 PWL(0n {0*vdd} 80.2n {0*vdd} 80.35n {1*vdd} 90.2n {1*vdd} 90.35n {0*vdd})
VAQ0  aq0_s   0 PWL(0n {1*vdd})
VAQ1  aq1_s   0 PWL(0n {1*vdd} 70.2n {1*vdd} 70.35n {0*vdd})
VAQ2  aq2_s   0 PWL(0n {0*vdd})
VAQ3  aq3_s   0 PWL(0n {0*vdd} 70.2n {0*vdd} 70.35n {1*vdd})
VDQ   dq_s    0 PWL(0n {0*vdd} 50.2n {0*vdd} 50.35n {1*vdd})
VRET  ret_s   0 0
* the sequencer's output buffers, as in cells/blarik.spice but on VSEQ
XBpre PRE_N pre_s   VSEQ 0 sg13g2_buf_4
XBlen LEN   rwlen_s VSEQ 0 sg13g2_buf_4
XBwen WEN   wen_s   VSEQ 0 sg13g2_buf_4
XBrwl RWLEN rwlen_s VSEQ 0 sg13g2_buf_2
XBwwl WWLEN wwlen_s VSEQ 0 sg13g2_buf_2
XBret RET   ret_s   VSEQ 0 sg13g2_buf_2
XBa0  AQ0 aq0_s VSEQ 0 sg13g2_buf_2
XBa1  AQ1 aq1_s VSEQ 0 sg13g2_buf_2
XBa2  AQ2 aq2_s VSEQ 0 sg13g2_buf_2
XBa3  AQ3 aq3_s VSEQ 0 sg13g2_buf_2
XBd0  D0 dq_s VSEQ 0 sg13g2_buf_1
XBd1  D1 dq_s VSEQ 0 sg13g2_buf_1
XBd2  D2 dq_s VSEQ 0 sg13g2_buf_1
XBd3  D3 dq_s VSEQ 0 sg13g2_buf_1
XBd4  D4 dq_s VSEQ 0 sg13g2_buf_1
XBd5  D5 dq_s VSEQ 0 sg13g2_buf_1
XBd6  D6 dq_s VSEQ 0 sg13g2_buf_1
XBd7  D7 dq_s VSEQ 0 sg13g2_buf_1
XBd8  D8 dq_s VSEQ 0 sg13g2_buf_1
XBd9  D9 dq_s VSEQ 0 sg13g2_buf_1
XBd10 D10 dq_s VSEQ 0 sg13g2_buf_1
XBd11 D11 dq_s VSEQ 0 sg13g2_buf_1
XBd12 D12 dq_s VSEQ 0 sg13g2_buf_1
XBd13 D13 dq_s VSEQ 0 sg13g2_buf_1
XBd14 D14 dq_s VSEQ 0 sg13g2_buf_1
XBd15 D15 dq_s VSEQ 0 sg13g2_buf_1
XCORE AQ0 AQ1 AQ2 AQ3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RWLEN WWLEN WEN PRE_N LEN RET VDD 0 core
* Q loads: a kit buffer input and 5 fF of wire each
XO0  QO0 Q0 VDD 0 sg13g2_buf_1
XCq0  Q0 0 cparasitic c=5f
XO1  QO1 Q1 VDD 0 sg13g2_buf_1
XCq1  Q1 0 cparasitic c=5f
XO2  QO2 Q2 VDD 0 sg13g2_buf_1
XCq2  Q2 0 cparasitic c=5f
XO3  QO3 Q3 VDD 0 sg13g2_buf_1
XCq3  Q3 0 cparasitic c=5f
XO4  QO4 Q4 VDD 0 sg13g2_buf_1
XCq4  Q4 0 cparasitic c=5f
XO5  QO5 Q5 VDD 0 sg13g2_buf_1
XCq5  Q5 0 cparasitic c=5f
XO6  QO6 Q6 VDD 0 sg13g2_buf_1
XCq6  Q6 0 cparasitic c=5f
XO7  QO7 Q7 VDD 0 sg13g2_buf_1
XCq7  Q7 0 cparasitic c=5f
XO8  QO8 Q8 VDD 0 sg13g2_buf_1
XCq8  Q8 0 cparasitic c=5f
XO9  QO9 Q9 VDD 0 sg13g2_buf_1
XCq9  Q9 0 cparasitic c=5f
XO10 QO10 Q10 VDD 0 sg13g2_buf_1
XCq10 Q10 0 cparasitic c=5f
XO11 QO11 Q11 VDD 0 sg13g2_buf_1
XCq11 Q11 0 cparasitic c=5f
XO12 QO12 Q12 VDD 0 sg13g2_buf_1
XCq12 Q12 0 cparasitic c=5f
XO13 QO13 Q13 VDD 0 sg13g2_buf_1
XCq13 Q13 0 cparasitic c=5f
XO14 QO14 Q14 VDD 0 sg13g2_buf_1
XCq14 Q14 0 cparasitic c=5f
XO15 QO15 Q15 VDD 0 sg13g2_buf_1
XCq15 Q15 0 cparasitic c=5f
* start state: row 3 holds 0x0000, row 9 0xFFFF, the other rows a checkerboard
.ic v(xcore.xar.xc0.xb0.q)={1*vdd} v(xcore.xar.xc0.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb0.q)={0*vdd} v(xcore.xar.xc1.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb0.q)={1*vdd} v(xcore.xar.xc2.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb0.q)={0*vdd} v(xcore.xar.xc3.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb0.q)={1*vdd} v(xcore.xar.xc4.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb0.q)={0*vdd} v(xcore.xar.xc5.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb0.q)={1*vdd} v(xcore.xar.xc6.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb0.q)={0*vdd} v(xcore.xar.xc7.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb0.q)={1*vdd} v(xcore.xar.xc8.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb0.q)={0*vdd} v(xcore.xar.xc9.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb0.q)={1*vdd} v(xcore.xar.xc10.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb0.q)={0*vdd} v(xcore.xar.xc11.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb0.q)={1*vdd} v(xcore.xar.xc12.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb0.q)={0*vdd} v(xcore.xar.xc13.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb0.q)={1*vdd} v(xcore.xar.xc14.xb0.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb0.q)={0*vdd} v(xcore.xar.xc15.xb0.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb1.q)={0*vdd} v(xcore.xar.xc0.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc1.xb1.q)={1*vdd} v(xcore.xar.xc1.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc2.xb1.q)={0*vdd} v(xcore.xar.xc2.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc3.xb1.q)={1*vdd} v(xcore.xar.xc3.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc4.xb1.q)={0*vdd} v(xcore.xar.xc4.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc5.xb1.q)={1*vdd} v(xcore.xar.xc5.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc6.xb1.q)={0*vdd} v(xcore.xar.xc6.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc7.xb1.q)={1*vdd} v(xcore.xar.xc7.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc8.xb1.q)={0*vdd} v(xcore.xar.xc8.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc9.xb1.q)={1*vdd} v(xcore.xar.xc9.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc10.xb1.q)={0*vdd} v(xcore.xar.xc10.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc11.xb1.q)={1*vdd} v(xcore.xar.xc11.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc12.xb1.q)={0*vdd} v(xcore.xar.xc12.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc13.xb1.q)={1*vdd} v(xcore.xar.xc13.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc14.xb1.q)={0*vdd} v(xcore.xar.xc14.xb1.qb)={1*vdd}
.ic v(xcore.xar.xc15.xb1.q)={1*vdd} v(xcore.xar.xc15.xb1.qb)={0*vdd}
.ic v(xcore.xar.xc0.xb2.q)={1*vdd} v(xcore.xar.xc0.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb2.q)={0*vdd} v(xcore.xar.xc1.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb2.q)={1*vdd} v(xcore.xar.xc2.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb2.q)={0*vdd} v(xcore.xar.xc3.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb2.q)={1*vdd} v(xcore.xar.xc4.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb2.q)={0*vdd} v(xcore.xar.xc5.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb2.q)={1*vdd} v(xcore.xar.xc6.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb2.q)={0*vdd} v(xcore.xar.xc7.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb2.q)={1*vdd} v(xcore.xar.xc8.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb2.q)={0*vdd} v(xcore.xar.xc9.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb2.q)={1*vdd} v(xcore.xar.xc10.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb2.q)={0*vdd} v(xcore.xar.xc11.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb2.q)={1*vdd} v(xcore.xar.xc12.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb2.q)={0*vdd} v(xcore.xar.xc13.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb2.q)={1*vdd} v(xcore.xar.xc14.xb2.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb2.q)={0*vdd} v(xcore.xar.xc15.xb2.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb3.q)={0*vdd} v(xcore.xar.xc0.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc1.xb3.q)={0*vdd} v(xcore.xar.xc1.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb3.q)={0*vdd} v(xcore.xar.xc2.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc3.xb3.q)={0*vdd} v(xcore.xar.xc3.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb3.q)={0*vdd} v(xcore.xar.xc4.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc5.xb3.q)={0*vdd} v(xcore.xar.xc5.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb3.q)={0*vdd} v(xcore.xar.xc6.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc7.xb3.q)={0*vdd} v(xcore.xar.xc7.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb3.q)={0*vdd} v(xcore.xar.xc8.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc9.xb3.q)={0*vdd} v(xcore.xar.xc9.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb3.q)={0*vdd} v(xcore.xar.xc10.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc11.xb3.q)={0*vdd} v(xcore.xar.xc11.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb3.q)={0*vdd} v(xcore.xar.xc12.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc13.xb3.q)={0*vdd} v(xcore.xar.xc13.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb3.q)={0*vdd} v(xcore.xar.xc14.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc15.xb3.q)={0*vdd} v(xcore.xar.xc15.xb3.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb4.q)={1*vdd} v(xcore.xar.xc0.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb4.q)={0*vdd} v(xcore.xar.xc1.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb4.q)={1*vdd} v(xcore.xar.xc2.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb4.q)={0*vdd} v(xcore.xar.xc3.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb4.q)={1*vdd} v(xcore.xar.xc4.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb4.q)={0*vdd} v(xcore.xar.xc5.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb4.q)={1*vdd} v(xcore.xar.xc6.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb4.q)={0*vdd} v(xcore.xar.xc7.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb4.q)={1*vdd} v(xcore.xar.xc8.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb4.q)={0*vdd} v(xcore.xar.xc9.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb4.q)={1*vdd} v(xcore.xar.xc10.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb4.q)={0*vdd} v(xcore.xar.xc11.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb4.q)={1*vdd} v(xcore.xar.xc12.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb4.q)={0*vdd} v(xcore.xar.xc13.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb4.q)={1*vdd} v(xcore.xar.xc14.xb4.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb4.q)={0*vdd} v(xcore.xar.xc15.xb4.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb5.q)={0*vdd} v(xcore.xar.xc0.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc1.xb5.q)={1*vdd} v(xcore.xar.xc1.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc2.xb5.q)={0*vdd} v(xcore.xar.xc2.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc3.xb5.q)={1*vdd} v(xcore.xar.xc3.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc4.xb5.q)={0*vdd} v(xcore.xar.xc4.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc5.xb5.q)={1*vdd} v(xcore.xar.xc5.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc6.xb5.q)={0*vdd} v(xcore.xar.xc6.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc7.xb5.q)={1*vdd} v(xcore.xar.xc7.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc8.xb5.q)={0*vdd} v(xcore.xar.xc8.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc9.xb5.q)={1*vdd} v(xcore.xar.xc9.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc10.xb5.q)={0*vdd} v(xcore.xar.xc10.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc11.xb5.q)={1*vdd} v(xcore.xar.xc11.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc12.xb5.q)={0*vdd} v(xcore.xar.xc12.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc13.xb5.q)={1*vdd} v(xcore.xar.xc13.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc14.xb5.q)={0*vdd} v(xcore.xar.xc14.xb5.qb)={1*vdd}
.ic v(xcore.xar.xc15.xb5.q)={1*vdd} v(xcore.xar.xc15.xb5.qb)={0*vdd}
.ic v(xcore.xar.xc0.xb6.q)={1*vdd} v(xcore.xar.xc0.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb6.q)={0*vdd} v(xcore.xar.xc1.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb6.q)={1*vdd} v(xcore.xar.xc2.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb6.q)={0*vdd} v(xcore.xar.xc3.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb6.q)={1*vdd} v(xcore.xar.xc4.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb6.q)={0*vdd} v(xcore.xar.xc5.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb6.q)={1*vdd} v(xcore.xar.xc6.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb6.q)={0*vdd} v(xcore.xar.xc7.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb6.q)={1*vdd} v(xcore.xar.xc8.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb6.q)={0*vdd} v(xcore.xar.xc9.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb6.q)={1*vdd} v(xcore.xar.xc10.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb6.q)={0*vdd} v(xcore.xar.xc11.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb6.q)={1*vdd} v(xcore.xar.xc12.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb6.q)={0*vdd} v(xcore.xar.xc13.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb6.q)={1*vdd} v(xcore.xar.xc14.xb6.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb6.q)={0*vdd} v(xcore.xar.xc15.xb6.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb7.q)={0*vdd} v(xcore.xar.xc0.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc1.xb7.q)={1*vdd} v(xcore.xar.xc1.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc2.xb7.q)={0*vdd} v(xcore.xar.xc2.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc3.xb7.q)={1*vdd} v(xcore.xar.xc3.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc4.xb7.q)={0*vdd} v(xcore.xar.xc4.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc5.xb7.q)={1*vdd} v(xcore.xar.xc5.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc6.xb7.q)={0*vdd} v(xcore.xar.xc6.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc7.xb7.q)={1*vdd} v(xcore.xar.xc7.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc8.xb7.q)={0*vdd} v(xcore.xar.xc8.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc9.xb7.q)={1*vdd} v(xcore.xar.xc9.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc10.xb7.q)={0*vdd} v(xcore.xar.xc10.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc11.xb7.q)={1*vdd} v(xcore.xar.xc11.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc12.xb7.q)={0*vdd} v(xcore.xar.xc12.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc13.xb7.q)={1*vdd} v(xcore.xar.xc13.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc14.xb7.q)={0*vdd} v(xcore.xar.xc14.xb7.qb)={1*vdd}
.ic v(xcore.xar.xc15.xb7.q)={1*vdd} v(xcore.xar.xc15.xb7.qb)={0*vdd}
.ic v(xcore.xar.xc0.xb8.q)={1*vdd} v(xcore.xar.xc0.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb8.q)={0*vdd} v(xcore.xar.xc1.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb8.q)={1*vdd} v(xcore.xar.xc2.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb8.q)={0*vdd} v(xcore.xar.xc3.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb8.q)={1*vdd} v(xcore.xar.xc4.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb8.q)={0*vdd} v(xcore.xar.xc5.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb8.q)={1*vdd} v(xcore.xar.xc6.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb8.q)={0*vdd} v(xcore.xar.xc7.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb8.q)={1*vdd} v(xcore.xar.xc8.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb8.q)={0*vdd} v(xcore.xar.xc9.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb8.q)={1*vdd} v(xcore.xar.xc10.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb8.q)={0*vdd} v(xcore.xar.xc11.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb8.q)={1*vdd} v(xcore.xar.xc12.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb8.q)={0*vdd} v(xcore.xar.xc13.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb8.q)={1*vdd} v(xcore.xar.xc14.xb8.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb8.q)={0*vdd} v(xcore.xar.xc15.xb8.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb9.q)={1*vdd} v(xcore.xar.xc0.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb9.q)={1*vdd} v(xcore.xar.xc1.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc2.xb9.q)={1*vdd} v(xcore.xar.xc2.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb9.q)={1*vdd} v(xcore.xar.xc3.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc4.xb9.q)={1*vdd} v(xcore.xar.xc4.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb9.q)={1*vdd} v(xcore.xar.xc5.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc6.xb9.q)={1*vdd} v(xcore.xar.xc6.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb9.q)={1*vdd} v(xcore.xar.xc7.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc8.xb9.q)={1*vdd} v(xcore.xar.xc8.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb9.q)={1*vdd} v(xcore.xar.xc9.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc10.xb9.q)={1*vdd} v(xcore.xar.xc10.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb9.q)={1*vdd} v(xcore.xar.xc11.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc12.xb9.q)={1*vdd} v(xcore.xar.xc12.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb9.q)={1*vdd} v(xcore.xar.xc13.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc14.xb9.q)={1*vdd} v(xcore.xar.xc14.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb9.q)={1*vdd} v(xcore.xar.xc15.xb9.qb)={0*vdd}
.ic v(xcore.xar.xc0.xb10.q)={1*vdd} v(xcore.xar.xc0.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb10.q)={0*vdd} v(xcore.xar.xc1.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb10.q)={1*vdd} v(xcore.xar.xc2.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb10.q)={0*vdd} v(xcore.xar.xc3.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb10.q)={1*vdd} v(xcore.xar.xc4.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb10.q)={0*vdd} v(xcore.xar.xc5.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb10.q)={1*vdd} v(xcore.xar.xc6.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb10.q)={0*vdd} v(xcore.xar.xc7.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb10.q)={1*vdd} v(xcore.xar.xc8.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb10.q)={0*vdd} v(xcore.xar.xc9.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb10.q)={1*vdd} v(xcore.xar.xc10.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb10.q)={0*vdd} v(xcore.xar.xc11.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb10.q)={1*vdd} v(xcore.xar.xc12.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb10.q)={0*vdd} v(xcore.xar.xc13.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb10.q)={1*vdd} v(xcore.xar.xc14.xb10.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb10.q)={0*vdd} v(xcore.xar.xc15.xb10.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb11.q)={0*vdd} v(xcore.xar.xc0.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc1.xb11.q)={1*vdd} v(xcore.xar.xc1.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc2.xb11.q)={0*vdd} v(xcore.xar.xc2.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc3.xb11.q)={1*vdd} v(xcore.xar.xc3.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc4.xb11.q)={0*vdd} v(xcore.xar.xc4.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc5.xb11.q)={1*vdd} v(xcore.xar.xc5.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc6.xb11.q)={0*vdd} v(xcore.xar.xc6.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc7.xb11.q)={1*vdd} v(xcore.xar.xc7.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc8.xb11.q)={0*vdd} v(xcore.xar.xc8.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc9.xb11.q)={1*vdd} v(xcore.xar.xc9.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc10.xb11.q)={0*vdd} v(xcore.xar.xc10.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc11.xb11.q)={1*vdd} v(xcore.xar.xc11.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc12.xb11.q)={0*vdd} v(xcore.xar.xc12.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc13.xb11.q)={1*vdd} v(xcore.xar.xc13.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc14.xb11.q)={0*vdd} v(xcore.xar.xc14.xb11.qb)={1*vdd}
.ic v(xcore.xar.xc15.xb11.q)={1*vdd} v(xcore.xar.xc15.xb11.qb)={0*vdd}
.ic v(xcore.xar.xc0.xb12.q)={1*vdd} v(xcore.xar.xc0.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb12.q)={0*vdd} v(xcore.xar.xc1.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb12.q)={1*vdd} v(xcore.xar.xc2.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb12.q)={0*vdd} v(xcore.xar.xc3.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb12.q)={1*vdd} v(xcore.xar.xc4.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb12.q)={0*vdd} v(xcore.xar.xc5.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb12.q)={1*vdd} v(xcore.xar.xc6.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb12.q)={0*vdd} v(xcore.xar.xc7.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb12.q)={1*vdd} v(xcore.xar.xc8.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb12.q)={0*vdd} v(xcore.xar.xc9.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb12.q)={1*vdd} v(xcore.xar.xc10.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb12.q)={0*vdd} v(xcore.xar.xc11.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb12.q)={1*vdd} v(xcore.xar.xc12.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb12.q)={0*vdd} v(xcore.xar.xc13.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb12.q)={1*vdd} v(xcore.xar.xc14.xb12.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb12.q)={0*vdd} v(xcore.xar.xc15.xb12.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb13.q)={0*vdd} v(xcore.xar.xc0.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc1.xb13.q)={1*vdd} v(xcore.xar.xc1.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc2.xb13.q)={0*vdd} v(xcore.xar.xc2.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc3.xb13.q)={1*vdd} v(xcore.xar.xc3.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc4.xb13.q)={0*vdd} v(xcore.xar.xc4.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc5.xb13.q)={1*vdd} v(xcore.xar.xc5.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc6.xb13.q)={0*vdd} v(xcore.xar.xc6.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc7.xb13.q)={1*vdd} v(xcore.xar.xc7.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc8.xb13.q)={0*vdd} v(xcore.xar.xc8.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc9.xb13.q)={1*vdd} v(xcore.xar.xc9.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc10.xb13.q)={0*vdd} v(xcore.xar.xc10.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc11.xb13.q)={1*vdd} v(xcore.xar.xc11.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc12.xb13.q)={0*vdd} v(xcore.xar.xc12.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc13.xb13.q)={1*vdd} v(xcore.xar.xc13.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc14.xb13.q)={0*vdd} v(xcore.xar.xc14.xb13.qb)={1*vdd}
.ic v(xcore.xar.xc15.xb13.q)={1*vdd} v(xcore.xar.xc15.xb13.qb)={0*vdd}
.ic v(xcore.xar.xc0.xb14.q)={1*vdd} v(xcore.xar.xc0.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc1.xb14.q)={0*vdd} v(xcore.xar.xc1.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc2.xb14.q)={1*vdd} v(xcore.xar.xc2.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc3.xb14.q)={0*vdd} v(xcore.xar.xc3.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc4.xb14.q)={1*vdd} v(xcore.xar.xc4.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc5.xb14.q)={0*vdd} v(xcore.xar.xc5.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc6.xb14.q)={1*vdd} v(xcore.xar.xc6.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc7.xb14.q)={0*vdd} v(xcore.xar.xc7.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc8.xb14.q)={1*vdd} v(xcore.xar.xc8.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc9.xb14.q)={0*vdd} v(xcore.xar.xc9.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc10.xb14.q)={1*vdd} v(xcore.xar.xc10.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc11.xb14.q)={0*vdd} v(xcore.xar.xc11.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc12.xb14.q)={1*vdd} v(xcore.xar.xc12.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc13.xb14.q)={0*vdd} v(xcore.xar.xc13.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc14.xb14.q)={1*vdd} v(xcore.xar.xc14.xb14.qb)={0*vdd}
.ic v(xcore.xar.xc15.xb14.q)={0*vdd} v(xcore.xar.xc15.xb14.qb)={1*vdd}
.ic v(xcore.xar.xc0.xb15.q)={0*vdd} v(xcore.xar.xc0.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc1.xb15.q)={1*vdd} v(xcore.xar.xc1.xb15.qb)={0*vdd}
.ic v(xcore.xar.xc2.xb15.q)={0*vdd} v(xcore.xar.xc2.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc3.xb15.q)={1*vdd} v(xcore.xar.xc3.xb15.qb)={0*vdd}
.ic v(xcore.xar.xc4.xb15.q)={0*vdd} v(xcore.xar.xc4.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc5.xb15.q)={1*vdd} v(xcore.xar.xc5.xb15.qb)={0*vdd}
.ic v(xcore.xar.xc6.xb15.q)={0*vdd} v(xcore.xar.xc6.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc7.xb15.q)={1*vdd} v(xcore.xar.xc7.xb15.qb)={0*vdd}
.ic v(xcore.xar.xc8.xb15.q)={0*vdd} v(xcore.xar.xc8.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc9.xb15.q)={1*vdd} v(xcore.xar.xc9.xb15.qb)={0*vdd}
.ic v(xcore.xar.xc10.xb15.q)={0*vdd} v(xcore.xar.xc10.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc11.xb15.q)={1*vdd} v(xcore.xar.xc11.xb15.qb)={0*vdd}
.ic v(xcore.xar.xc12.xb15.q)={0*vdd} v(xcore.xar.xc12.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc13.xb15.q)={1*vdd} v(xcore.xar.xc13.xb15.qb)={0*vdd}
.ic v(xcore.xar.xc14.xb15.q)={0*vdd} v(xcore.xar.xc14.xb15.qb)={1*vdd}
.ic v(xcore.xar.xc15.xb15.q)={1*vdd} v(xcore.xar.xc15.xb15.qb)={0*vdd}
.save i(VDD) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.xar.xc0.xb3.q) v(xcore.xar.xc1.xb3.q) v(xcore.xar.xc2.xb3.q) v(xcore.xar.xc3.xb3.q) v(xcore.xar.xc4.xb3.q) v(xcore.xar.xc5.xb3.q) v(xcore.xar.xc6.xb3.q) v(xcore.xar.xc7.xb3.q) v(xcore.xar.xc8.xb3.q) v(xcore.xar.xc9.xb3.q) v(xcore.xar.xc10.xb3.q) v(xcore.xar.xc11.xb3.q) v(xcore.xar.xc12.xb3.q) v(xcore.xar.xc13.xb3.q) v(xcore.xar.xc14.xb3.q) v(xcore.xar.xc15.xb3.q)
.options klu
.control
tran 0.1n 110n 0 1n
* idle window 15-35 ns: controls static, clock high (precharge on), scaled to the 60 ns of the accesses
meas tran qidle integ i(VDD) from=15n to=35n
meas tran qacc integ i(VDD) from=50n to=110n
let vsup = @vsupref[dc]
if (qacc < 0) & (qidle < 0)
  let eidle = -qidle * 3 * vsup * 1e12
  let e = (-qacc * vsup * 1e12) - eidle
  echo e_idle_pj = $&eidle
  echo e_wr_rd_pj = $&e
end
* the read word, 2 ns after the read cycle ends, and the written row
linearize
let dt = time[1] - time[0]
let vsup = @vsupref[dc]
let rdok = 0
let wrok = 0
let ix = floor(92e-9 / dt + 0.5)
let rdok = rdok + (v(q0)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc0.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q1)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc1.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q2)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc2.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q3)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc3.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q4)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc4.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q5)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc5.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q6)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc6.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q7)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc7.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q8)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc8.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q9)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc9.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q10)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc10.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q11)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc11.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q12)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc12.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q13)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc13.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q14)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc14.xb3.q)[ix] gt vsup/2)
let rdok = rdok + (v(q15)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc15.xb3.q)[ix] gt vsup/2)
echo rd_ok = $&rdok
echo wr_ok = $&wrok
.endc
.end
