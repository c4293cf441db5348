* Blarik sequencer under d_cosim
* rtl/seq.sv compiled by make rtl, with the pins of the gate netlist; the deck defines the three models
.subckt seq CLK RET WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PRE_N RWLEN WWLEN WEN LEN AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDY VDD VSS
AIN [D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 A3 A2 A1 A0 RE WE RET CLK] [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 a3 a2 a1 a0 re we ret clk] seq_adc
ASEQ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 a3 a2 a1 a0 re we ret clk] [rdy dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 aq3 aq2 aq1 aq0 len wen wwlen rwlen pre_n] seq_model
AOUT [rdy dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 aq3 aq2 aq1 aq0 len wen wwlen rwlen pre_n] [RDY DQ15 DQ14 DQ13 DQ12 DQ11 DQ10 DQ9 DQ8 DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 AQ3 AQ2 AQ1 AQ0 LEN WEN WWLEN RWLEN PRE_N] seq_dac

.ends seq
