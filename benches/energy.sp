* energy: one row write and one row read at vdd from VDD, sequencer logic excluded
* Core and controller from a .ic state; the sequencer's outputs are sources into its output buffers on VDDP,
* so the buffers' charge on the control lines is counted and the sequencer's own logic is not.
* Worst pattern: row 3 written 0x0000 to 0xFFFF, row 9 read holding 0xFFFF, and the precharge after it.
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/array.spice"
.include "$ROOT/cells/core.spice"
VDD  VDD  0 {vdd}
VLD  VLD  0 {vdd}
* the access supply as a number for the checks (read as @vsupref[dc])
Vsupref supref 0 {vdd}
Rsupref supref 0 1meg
* cycle edges (ns): write cycle from 50, read cycle from 70, precharge cycle from 90, end at 110;
* the sequencer's outputs as rtl/seq.sv makes them: pre_n high only in the read's clock-low phase,
* wen with wwlen in the write's clock-low phase
VPRE  pre_s   0 PWL(0n {0*vdd} 80.2n {0*vdd} 80.35n {1*vdd} 90.2n {1*vdd} 90.35n {0*vdd})
VWEN  wen_s   0 PWL(0n {0*vdd} 60.2n {0*vdd} 60.35n {1*vdd} 70.2n {1*vdd} 70.35n {0*vdd})
VWWL  wwlen_s 0 PWL(0n {0*vdd} 60.2n {0*vdd} 60.35n {1*vdd} 70.2n {1*vdd} 70.35n {0*vdd})
VRWL  rwlen_s 0 PWL(0n {0*vdd} 80.2n {0*vdd} 80.35n {1*vdd} 90.2n {1*vdd} 90.35n {0*vdd})
VAQ0  aq0_s   0 PWL(0n {1*vdd})
VAQ1  aq1_s   0 PWL(0n {1*vdd} 70.2n {1*vdd} 70.35n {0*vdd})
VAQ2  aq2_s   0 PWL(0n {0*vdd})
VAQ3  aq3_s   0 PWL(0n {0*vdd} 70.2n {0*vdd} 70.35n {1*vdd})
VDQ   dq_s    0 PWL(0n {0*vdd} 50.2n {0*vdd} 50.35n {1*vdd})
VRET  ret_s   0 0
* sequencer's output buffers on VDDP, as in cells/blarik.spice
XBpre PRE_N pre_s   VDDP 0 sg13g2_buf_4
XBlen LEN   rwlen_s VDDP 0 sg13g2_buf_4
XBwen WEN   wen_a   VDDP 0 sg13g2_buf_4
XDwen wen_d wen_s VDDP 0 sg13g2_dlygate4sd3_1
XAwen wen_a wen_s wen_d VDDP 0 sg13g2_and2_1
XBrwl RWLEN rwlen_s VDDP 0 sg13g2_buf_2
XBwwl WWLEN wwlen_s VDDP 0 sg13g2_buf_2
XBret RET   ret_s   VLD 0 sg13g2_buf_2
* retention controller and switch: VDDP of the periphery and the buffers
XPC RET ISO VDDP VDD 0 pwrctl
XBa0  AQ0 aq0_s VDDP 0 sg13g2_buf_2
XBa1  AQ1 aq1_s VDDP 0 sg13g2_buf_2
XBa2  AQ2 aq2_s VDDP 0 sg13g2_buf_2
XBa3  AQ3 aq3_s VDDP 0 sg13g2_buf_2
XBd0  D0 dq_s VDDP 0 sg13g2_buf_1
XBd1  D1 dq_s VDDP 0 sg13g2_buf_1
XBd2  D2 dq_s VDDP 0 sg13g2_buf_1
XBd3  D3 dq_s VDDP 0 sg13g2_buf_1
XBd4  D4 dq_s VDDP 0 sg13g2_buf_1
XBd5  D5 dq_s VDDP 0 sg13g2_buf_1
XBd6  D6 dq_s VDDP 0 sg13g2_buf_1
XBd7  D7 dq_s VDDP 0 sg13g2_buf_1
XBd8  D8 dq_s VDDP 0 sg13g2_buf_1
XBd9  D9 dq_s VDDP 0 sg13g2_buf_1
XBd10 D10 dq_s VDDP 0 sg13g2_buf_1
XBd11 D11 dq_s VDDP 0 sg13g2_buf_1
XBd12 D12 dq_s VDDP 0 sg13g2_buf_1
XBd13 D13 dq_s VDDP 0 sg13g2_buf_1
XBd14 D14 dq_s VDDP 0 sg13g2_buf_1
XBd15 D15 dq_s VDDP 0 sg13g2_buf_1
XCORE AQ0 AQ1 AQ2 AQ3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RWLEN WWLEN WEN PRE_N LEN RET ISO VDDP VDD 0 core
* Q loads: a kit buffer input and 5 fF of wire each
XO0  QO0 Q0 VLD 0 sg13g2_buf_1
XCq0  Q0 0 cparasitic c=5f
XO1  QO1 Q1 VLD 0 sg13g2_buf_1
XCq1  Q1 0 cparasitic c=5f
XO2  QO2 Q2 VLD 0 sg13g2_buf_1
XCq2  Q2 0 cparasitic c=5f
XO3  QO3 Q3 VLD 0 sg13g2_buf_1
XCq3  Q3 0 cparasitic c=5f
XO4  QO4 Q4 VLD 0 sg13g2_buf_1
XCq4  Q4 0 cparasitic c=5f
XO5  QO5 Q5 VLD 0 sg13g2_buf_1
XCq5  Q5 0 cparasitic c=5f
XO6  QO6 Q6 VLD 0 sg13g2_buf_1
XCq6  Q6 0 cparasitic c=5f
XO7  QO7 Q7 VLD 0 sg13g2_buf_1
XCq7  Q7 0 cparasitic c=5f
XO8  QO8 Q8 VLD 0 sg13g2_buf_1
XCq8  Q8 0 cparasitic c=5f
XO9  QO9 Q9 VLD 0 sg13g2_buf_1
XCq9  Q9 0 cparasitic c=5f
XO10 QO10 Q10 VLD 0 sg13g2_buf_1
XCq10 Q10 0 cparasitic c=5f
XO11 QO11 Q11 VLD 0 sg13g2_buf_1
XCq11 Q11 0 cparasitic c=5f
XO12 QO12 Q12 VLD 0 sg13g2_buf_1
XCq12 Q12 0 cparasitic c=5f
XO13 QO13 Q13 VLD 0 sg13g2_buf_1
XCq13 Q13 0 cparasitic c=5f
XO14 QO14 Q14 VLD 0 sg13g2_buf_1
XCq14 Q14 0 cparasitic c=5f
XO15 QO15 Q15 VLD 0 sg13g2_buf_1
XCq15 Q15 0 cparasitic c=5f
* start state: row 3 holds 0x0000, row 9 0xFFFF, the other rows a checkerboard
.ic v(xcore.xar.xc0.xb0_q)={1*vdd} v(xcore.xar.xc0.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb0_q)={0*vdd} v(xcore.xar.xc1.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb0_q)={1*vdd} v(xcore.xar.xc2.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb0_q)={0*vdd} v(xcore.xar.xc3.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb0_q)={1*vdd} v(xcore.xar.xc4.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb0_q)={0*vdd} v(xcore.xar.xc5.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb0_q)={1*vdd} v(xcore.xar.xc6.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb0_q)={0*vdd} v(xcore.xar.xc7.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb0_q)={1*vdd} v(xcore.xar.xc8.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb0_q)={0*vdd} v(xcore.xar.xc9.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb0_q)={1*vdd} v(xcore.xar.xc10.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb0_q)={0*vdd} v(xcore.xar.xc11.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb0_q)={1*vdd} v(xcore.xar.xc12.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb0_q)={0*vdd} v(xcore.xar.xc13.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb0_q)={1*vdd} v(xcore.xar.xc14.xb0_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb0_q)={0*vdd} v(xcore.xar.xc15.xb0_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb1_q)={0*vdd} v(xcore.xar.xc0.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc1.xb1_q)={1*vdd} v(xcore.xar.xc1.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc2.xb1_q)={0*vdd} v(xcore.xar.xc2.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc3.xb1_q)={1*vdd} v(xcore.xar.xc3.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc4.xb1_q)={0*vdd} v(xcore.xar.xc4.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc5.xb1_q)={1*vdd} v(xcore.xar.xc5.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc6.xb1_q)={0*vdd} v(xcore.xar.xc6.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc7.xb1_q)={1*vdd} v(xcore.xar.xc7.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc8.xb1_q)={0*vdd} v(xcore.xar.xc8.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc9.xb1_q)={1*vdd} v(xcore.xar.xc9.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc10.xb1_q)={0*vdd} v(xcore.xar.xc10.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc11.xb1_q)={1*vdd} v(xcore.xar.xc11.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc12.xb1_q)={0*vdd} v(xcore.xar.xc12.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc13.xb1_q)={1*vdd} v(xcore.xar.xc13.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc14.xb1_q)={0*vdd} v(xcore.xar.xc14.xb1_qb)={1*vdd}
.ic v(xcore.xar.xc15.xb1_q)={1*vdd} v(xcore.xar.xc15.xb1_qb)={0*vdd}
.ic v(xcore.xar.xc0.xb2_q)={1*vdd} v(xcore.xar.xc0.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb2_q)={0*vdd} v(xcore.xar.xc1.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb2_q)={1*vdd} v(xcore.xar.xc2.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb2_q)={0*vdd} v(xcore.xar.xc3.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb2_q)={1*vdd} v(xcore.xar.xc4.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb2_q)={0*vdd} v(xcore.xar.xc5.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb2_q)={1*vdd} v(xcore.xar.xc6.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb2_q)={0*vdd} v(xcore.xar.xc7.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb2_q)={1*vdd} v(xcore.xar.xc8.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb2_q)={0*vdd} v(xcore.xar.xc9.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb2_q)={1*vdd} v(xcore.xar.xc10.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb2_q)={0*vdd} v(xcore.xar.xc11.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb2_q)={1*vdd} v(xcore.xar.xc12.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb2_q)={0*vdd} v(xcore.xar.xc13.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb2_q)={1*vdd} v(xcore.xar.xc14.xb2_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb2_q)={0*vdd} v(xcore.xar.xc15.xb2_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb3_q)={0*vdd} v(xcore.xar.xc0.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc1.xb3_q)={0*vdd} v(xcore.xar.xc1.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb3_q)={0*vdd} v(xcore.xar.xc2.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc3.xb3_q)={0*vdd} v(xcore.xar.xc3.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb3_q)={0*vdd} v(xcore.xar.xc4.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc5.xb3_q)={0*vdd} v(xcore.xar.xc5.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb3_q)={0*vdd} v(xcore.xar.xc6.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc7.xb3_q)={0*vdd} v(xcore.xar.xc7.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb3_q)={0*vdd} v(xcore.xar.xc8.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc9.xb3_q)={0*vdd} v(xcore.xar.xc9.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb3_q)={0*vdd} v(xcore.xar.xc10.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc11.xb3_q)={0*vdd} v(xcore.xar.xc11.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb3_q)={0*vdd} v(xcore.xar.xc12.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc13.xb3_q)={0*vdd} v(xcore.xar.xc13.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb3_q)={0*vdd} v(xcore.xar.xc14.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc15.xb3_q)={0*vdd} v(xcore.xar.xc15.xb3_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb4_q)={1*vdd} v(xcore.xar.xc0.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb4_q)={0*vdd} v(xcore.xar.xc1.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb4_q)={1*vdd} v(xcore.xar.xc2.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb4_q)={0*vdd} v(xcore.xar.xc3.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb4_q)={1*vdd} v(xcore.xar.xc4.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb4_q)={0*vdd} v(xcore.xar.xc5.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb4_q)={1*vdd} v(xcore.xar.xc6.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb4_q)={0*vdd} v(xcore.xar.xc7.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb4_q)={1*vdd} v(xcore.xar.xc8.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb4_q)={0*vdd} v(xcore.xar.xc9.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb4_q)={1*vdd} v(xcore.xar.xc10.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb4_q)={0*vdd} v(xcore.xar.xc11.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb4_q)={1*vdd} v(xcore.xar.xc12.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb4_q)={0*vdd} v(xcore.xar.xc13.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb4_q)={1*vdd} v(xcore.xar.xc14.xb4_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb4_q)={0*vdd} v(xcore.xar.xc15.xb4_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb5_q)={0*vdd} v(xcore.xar.xc0.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc1.xb5_q)={1*vdd} v(xcore.xar.xc1.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc2.xb5_q)={0*vdd} v(xcore.xar.xc2.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc3.xb5_q)={1*vdd} v(xcore.xar.xc3.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc4.xb5_q)={0*vdd} v(xcore.xar.xc4.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc5.xb5_q)={1*vdd} v(xcore.xar.xc5.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc6.xb5_q)={0*vdd} v(xcore.xar.xc6.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc7.xb5_q)={1*vdd} v(xcore.xar.xc7.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc8.xb5_q)={0*vdd} v(xcore.xar.xc8.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc9.xb5_q)={1*vdd} v(xcore.xar.xc9.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc10.xb5_q)={0*vdd} v(xcore.xar.xc10.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc11.xb5_q)={1*vdd} v(xcore.xar.xc11.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc12.xb5_q)={0*vdd} v(xcore.xar.xc12.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc13.xb5_q)={1*vdd} v(xcore.xar.xc13.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc14.xb5_q)={0*vdd} v(xcore.xar.xc14.xb5_qb)={1*vdd}
.ic v(xcore.xar.xc15.xb5_q)={1*vdd} v(xcore.xar.xc15.xb5_qb)={0*vdd}
.ic v(xcore.xar.xc0.xb6_q)={1*vdd} v(xcore.xar.xc0.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb6_q)={0*vdd} v(xcore.xar.xc1.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb6_q)={1*vdd} v(xcore.xar.xc2.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb6_q)={0*vdd} v(xcore.xar.xc3.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb6_q)={1*vdd} v(xcore.xar.xc4.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb6_q)={0*vdd} v(xcore.xar.xc5.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb6_q)={1*vdd} v(xcore.xar.xc6.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb6_q)={0*vdd} v(xcore.xar.xc7.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb6_q)={1*vdd} v(xcore.xar.xc8.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb6_q)={0*vdd} v(xcore.xar.xc9.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb6_q)={1*vdd} v(xcore.xar.xc10.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb6_q)={0*vdd} v(xcore.xar.xc11.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb6_q)={1*vdd} v(xcore.xar.xc12.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb6_q)={0*vdd} v(xcore.xar.xc13.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb6_q)={1*vdd} v(xcore.xar.xc14.xb6_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb6_q)={0*vdd} v(xcore.xar.xc15.xb6_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb7_q)={0*vdd} v(xcore.xar.xc0.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc1.xb7_q)={1*vdd} v(xcore.xar.xc1.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc2.xb7_q)={0*vdd} v(xcore.xar.xc2.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc3.xb7_q)={1*vdd} v(xcore.xar.xc3.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc4.xb7_q)={0*vdd} v(xcore.xar.xc4.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc5.xb7_q)={1*vdd} v(xcore.xar.xc5.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc6.xb7_q)={0*vdd} v(xcore.xar.xc6.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc7.xb7_q)={1*vdd} v(xcore.xar.xc7.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc8.xb7_q)={0*vdd} v(xcore.xar.xc8.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc9.xb7_q)={1*vdd} v(xcore.xar.xc9.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc10.xb7_q)={0*vdd} v(xcore.xar.xc10.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc11.xb7_q)={1*vdd} v(xcore.xar.xc11.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc12.xb7_q)={0*vdd} v(xcore.xar.xc12.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc13.xb7_q)={1*vdd} v(xcore.xar.xc13.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc14.xb7_q)={0*vdd} v(xcore.xar.xc14.xb7_qb)={1*vdd}
.ic v(xcore.xar.xc15.xb7_q)={1*vdd} v(xcore.xar.xc15.xb7_qb)={0*vdd}
.ic v(xcore.xar.xc0.xb8_q)={1*vdd} v(xcore.xar.xc0.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb8_q)={0*vdd} v(xcore.xar.xc1.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb8_q)={1*vdd} v(xcore.xar.xc2.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb8_q)={0*vdd} v(xcore.xar.xc3.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb8_q)={1*vdd} v(xcore.xar.xc4.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb8_q)={0*vdd} v(xcore.xar.xc5.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb8_q)={1*vdd} v(xcore.xar.xc6.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb8_q)={0*vdd} v(xcore.xar.xc7.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb8_q)={1*vdd} v(xcore.xar.xc8.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb8_q)={0*vdd} v(xcore.xar.xc9.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb8_q)={1*vdd} v(xcore.xar.xc10.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb8_q)={0*vdd} v(xcore.xar.xc11.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb8_q)={1*vdd} v(xcore.xar.xc12.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb8_q)={0*vdd} v(xcore.xar.xc13.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb8_q)={1*vdd} v(xcore.xar.xc14.xb8_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb8_q)={0*vdd} v(xcore.xar.xc15.xb8_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb9_q)={1*vdd} v(xcore.xar.xc0.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb9_q)={1*vdd} v(xcore.xar.xc1.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc2.xb9_q)={1*vdd} v(xcore.xar.xc2.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb9_q)={1*vdd} v(xcore.xar.xc3.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc4.xb9_q)={1*vdd} v(xcore.xar.xc4.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb9_q)={1*vdd} v(xcore.xar.xc5.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc6.xb9_q)={1*vdd} v(xcore.xar.xc6.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb9_q)={1*vdd} v(xcore.xar.xc7.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc8.xb9_q)={1*vdd} v(xcore.xar.xc8.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb9_q)={1*vdd} v(xcore.xar.xc9.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc10.xb9_q)={1*vdd} v(xcore.xar.xc10.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb9_q)={1*vdd} v(xcore.xar.xc11.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc12.xb9_q)={1*vdd} v(xcore.xar.xc12.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb9_q)={1*vdd} v(xcore.xar.xc13.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc14.xb9_q)={1*vdd} v(xcore.xar.xc14.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb9_q)={1*vdd} v(xcore.xar.xc15.xb9_qb)={0*vdd}
.ic v(xcore.xar.xc0.xb10_q)={1*vdd} v(xcore.xar.xc0.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb10_q)={0*vdd} v(xcore.xar.xc1.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb10_q)={1*vdd} v(xcore.xar.xc2.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb10_q)={0*vdd} v(xcore.xar.xc3.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb10_q)={1*vdd} v(xcore.xar.xc4.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb10_q)={0*vdd} v(xcore.xar.xc5.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb10_q)={1*vdd} v(xcore.xar.xc6.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb10_q)={0*vdd} v(xcore.xar.xc7.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb10_q)={1*vdd} v(xcore.xar.xc8.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb10_q)={0*vdd} v(xcore.xar.xc9.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb10_q)={1*vdd} v(xcore.xar.xc10.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb10_q)={0*vdd} v(xcore.xar.xc11.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb10_q)={1*vdd} v(xcore.xar.xc12.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb10_q)={0*vdd} v(xcore.xar.xc13.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb10_q)={1*vdd} v(xcore.xar.xc14.xb10_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb10_q)={0*vdd} v(xcore.xar.xc15.xb10_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb11_q)={0*vdd} v(xcore.xar.xc0.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc1.xb11_q)={1*vdd} v(xcore.xar.xc1.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc2.xb11_q)={0*vdd} v(xcore.xar.xc2.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc3.xb11_q)={1*vdd} v(xcore.xar.xc3.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc4.xb11_q)={0*vdd} v(xcore.xar.xc4.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc5.xb11_q)={1*vdd} v(xcore.xar.xc5.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc6.xb11_q)={0*vdd} v(xcore.xar.xc6.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc7.xb11_q)={1*vdd} v(xcore.xar.xc7.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc8.xb11_q)={0*vdd} v(xcore.xar.xc8.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc9.xb11_q)={1*vdd} v(xcore.xar.xc9.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc10.xb11_q)={0*vdd} v(xcore.xar.xc10.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc11.xb11_q)={1*vdd} v(xcore.xar.xc11.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc12.xb11_q)={0*vdd} v(xcore.xar.xc12.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc13.xb11_q)={1*vdd} v(xcore.xar.xc13.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc14.xb11_q)={0*vdd} v(xcore.xar.xc14.xb11_qb)={1*vdd}
.ic v(xcore.xar.xc15.xb11_q)={1*vdd} v(xcore.xar.xc15.xb11_qb)={0*vdd}
.ic v(xcore.xar.xc0.xb12_q)={1*vdd} v(xcore.xar.xc0.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb12_q)={0*vdd} v(xcore.xar.xc1.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb12_q)={1*vdd} v(xcore.xar.xc2.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb12_q)={0*vdd} v(xcore.xar.xc3.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb12_q)={1*vdd} v(xcore.xar.xc4.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb12_q)={0*vdd} v(xcore.xar.xc5.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb12_q)={1*vdd} v(xcore.xar.xc6.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb12_q)={0*vdd} v(xcore.xar.xc7.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb12_q)={1*vdd} v(xcore.xar.xc8.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb12_q)={0*vdd} v(xcore.xar.xc9.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb12_q)={1*vdd} v(xcore.xar.xc10.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb12_q)={0*vdd} v(xcore.xar.xc11.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb12_q)={1*vdd} v(xcore.xar.xc12.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb12_q)={0*vdd} v(xcore.xar.xc13.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb12_q)={1*vdd} v(xcore.xar.xc14.xb12_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb12_q)={0*vdd} v(xcore.xar.xc15.xb12_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb13_q)={0*vdd} v(xcore.xar.xc0.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc1.xb13_q)={1*vdd} v(xcore.xar.xc1.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc2.xb13_q)={0*vdd} v(xcore.xar.xc2.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc3.xb13_q)={1*vdd} v(xcore.xar.xc3.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc4.xb13_q)={0*vdd} v(xcore.xar.xc4.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc5.xb13_q)={1*vdd} v(xcore.xar.xc5.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc6.xb13_q)={0*vdd} v(xcore.xar.xc6.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc7.xb13_q)={1*vdd} v(xcore.xar.xc7.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc8.xb13_q)={0*vdd} v(xcore.xar.xc8.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc9.xb13_q)={1*vdd} v(xcore.xar.xc9.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc10.xb13_q)={0*vdd} v(xcore.xar.xc10.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc11.xb13_q)={1*vdd} v(xcore.xar.xc11.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc12.xb13_q)={0*vdd} v(xcore.xar.xc12.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc13.xb13_q)={1*vdd} v(xcore.xar.xc13.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc14.xb13_q)={0*vdd} v(xcore.xar.xc14.xb13_qb)={1*vdd}
.ic v(xcore.xar.xc15.xb13_q)={1*vdd} v(xcore.xar.xc15.xb13_qb)={0*vdd}
.ic v(xcore.xar.xc0.xb14_q)={1*vdd} v(xcore.xar.xc0.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc1.xb14_q)={0*vdd} v(xcore.xar.xc1.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc2.xb14_q)={1*vdd} v(xcore.xar.xc2.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc3.xb14_q)={0*vdd} v(xcore.xar.xc3.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc4.xb14_q)={1*vdd} v(xcore.xar.xc4.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc5.xb14_q)={0*vdd} v(xcore.xar.xc5.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc6.xb14_q)={1*vdd} v(xcore.xar.xc6.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc7.xb14_q)={0*vdd} v(xcore.xar.xc7.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc8.xb14_q)={1*vdd} v(xcore.xar.xc8.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc9.xb14_q)={0*vdd} v(xcore.xar.xc9.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc10.xb14_q)={1*vdd} v(xcore.xar.xc10.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc11.xb14_q)={0*vdd} v(xcore.xar.xc11.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc12.xb14_q)={1*vdd} v(xcore.xar.xc12.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc13.xb14_q)={0*vdd} v(xcore.xar.xc13.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc14.xb14_q)={1*vdd} v(xcore.xar.xc14.xb14_qb)={0*vdd}
.ic v(xcore.xar.xc15.xb14_q)={0*vdd} v(xcore.xar.xc15.xb14_qb)={1*vdd}
.ic v(xcore.xar.xc0.xb15_q)={0*vdd} v(xcore.xar.xc0.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc1.xb15_q)={1*vdd} v(xcore.xar.xc1.xb15_qb)={0*vdd}
.ic v(xcore.xar.xc2.xb15_q)={0*vdd} v(xcore.xar.xc2.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc3.xb15_q)={1*vdd} v(xcore.xar.xc3.xb15_qb)={0*vdd}
.ic v(xcore.xar.xc4.xb15_q)={0*vdd} v(xcore.xar.xc4.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc5.xb15_q)={1*vdd} v(xcore.xar.xc5.xb15_qb)={0*vdd}
.ic v(xcore.xar.xc6.xb15_q)={0*vdd} v(xcore.xar.xc6.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc7.xb15_q)={1*vdd} v(xcore.xar.xc7.xb15_qb)={0*vdd}
.ic v(xcore.xar.xc8.xb15_q)={0*vdd} v(xcore.xar.xc8.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc9.xb15_q)={1*vdd} v(xcore.xar.xc9.xb15_qb)={0*vdd}
.ic v(xcore.xar.xc10.xb15_q)={0*vdd} v(xcore.xar.xc10.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc11.xb15_q)={1*vdd} v(xcore.xar.xc11.xb15_qb)={0*vdd}
.ic v(xcore.xar.xc12.xb15_q)={0*vdd} v(xcore.xar.xc12.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc13.xb15_q)={1*vdd} v(xcore.xar.xc13.xb15_qb)={0*vdd}
.ic v(xcore.xar.xc14.xb15_q)={0*vdd} v(xcore.xar.xc14.xb15_qb)={1*vdd}
.ic v(xcore.xar.xc15.xb15_q)={1*vdd} v(xcore.xar.xc15.xb15_qb)={0*vdd}
.save i(VDD) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.xar.xc0.xb3_q) v(xcore.xar.xc1.xb3_q) v(xcore.xar.xc2.xb3_q) v(xcore.xar.xc3.xb3_q) v(xcore.xar.xc4.xb3_q) v(xcore.xar.xc5.xb3_q) v(xcore.xar.xc6.xb3_q) v(xcore.xar.xc7.xb3_q) v(xcore.xar.xc8.xb3_q) v(xcore.xar.xc9.xb3_q) v(xcore.xar.xc10.xb3_q) v(xcore.xar.xc11.xb3_q) v(xcore.xar.xc12.xb3_q) v(xcore.xar.xc13.xb3_q) v(xcore.xar.xc14.xb3_q) v(xcore.xar.xc15.xb3_q)
.options klu xmu=0.45
.control
* the operating point by a 20 ns settling transient: gmin stepping takes minutes on floating bitlines
optran 0 0 0 100p 20n 0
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
let wrok = wrok + (v(xcore.xar.xc0.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q1)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc1.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q2)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc2.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q3)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc3.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q4)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc4.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q5)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc5.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q6)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc6.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q7)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc7.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q8)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc8.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q9)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc9.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q10)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc10.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q11)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc11.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q12)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc12.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q13)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc13.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q14)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc14.xb3_q)[ix] gt vsup/2)
let rdok = rdok + (v(q15)[ix] gt vsup/2)
let wrok = wrok + (v(xcore.xar.xc15.xb3_q)[ix] gt vsup/2)
echo rd_ok = $&rdok
echo wr_ok = $&wrok
.endc
.end
