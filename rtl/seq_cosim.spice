* Blarik sequencer under d_cosim
* rtl/seq.sv compiled by make rtl, with the pins of the gate netlist; the deck defines the three models.
* The digital nodes carry _d: SPICE names ignore case, and we would be WE.
.subckt seq CLK RET WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PRE_N RWLEN WWLEN WEN LEN AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDY VDD VSS
AIN [D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 A3 A2 A1 A0 RE WE RET CLK] [d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d a3_d a2_d a1_d a0_d re_d we_d ret_d clk_d] seq_adc
ASEQ [d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d a3_d a2_d a1_d a0_d re_d we_d ret_d clk_d] [rdy_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d aq3_d aq2_d aq1_d aq0_d len_d wen_d wwlen_d rwlen_d pre_n_d] seq_model
AOUT [rdy_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d aq3_d aq2_d aq1_d aq0_d len_d wen_d wwlen_d rwlen_d pre_n_d] [RDY DQ15 DQ14 DQ13 DQ12 DQ11 DQ10 DQ9 DQ8 DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 AQ3 AQ2 AQ1 AQ0 LEN WEN WWLEN RWLEN PRE_N] seq_dac

.ends seq
