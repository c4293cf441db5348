* Blarik core: the array, its row decoder and the write assist (wiring only; .included by decks, never listed).
* Ports, index ascending: AQ0..3 D0..15 Q0..15 RWLEN WWLEN WEN PRE_N LEN RET VDD VSS.
* All controls come from the sequencer through buffers on VDD; RET also comes straight from the pin.
* Control lines that cross the 16 columns (about 50 um each) carry estimated wire loads, the kit's cparasitic.
.subckt core AQ0 AQ1 AQ2 AQ3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RWLEN WWLEN WEN PRE_N LEN RET VDD VSS
XRD AQ0 AQ1 AQ2 AQ3 RWLEN WP FLT RET RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 HFLT0 HFLT1 HFLT2 HFLT3 HFLT4 HFLT5 HFLT6 HFLT7 HFLT8 HFLT9 HFLT10 HFLT11 HFLT12 HFLT13 HFLT14 HFLT15 VDD VSS rowdec
XWA WWLEN RET WP FLT CLR VDD VSS wassist
XAR WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 HFLT0 HFLT1 HFLT2 HFLT3 HFLT4 HFLT5 HFLT6 HFLT7 HFLT8 HFLT9 HFLT10 HFLT11 HFLT12 HFLT13 HFLT14 HFLT15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 WEN CLR PRE_N LEN RET VDD VSS array
XCg_WEN WEN VSS cparasitic c=10f
XCg_CLR CLR VSS cparasitic c=10f
XCg_PRE_N PRE_N VSS cparasitic c=10f
XCg_LEN LEN VSS cparasitic c=10f
XCg_RET RET VSS cparasitic c=10f
.ends core
