* Blarik core
.subckt core AQ0 AQ1 AQ2 AQ3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RWLEN WWLEN WEN PRE_N LEN RET ISO VDDP VDD VSS

* row decoder with its clamps, write assist
XRD AQ0 AQ1 AQ2 AQ3 RWLEN WP FLT RET ISO RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 HFLT0 HFLT1 HFLT2 HFLT3 HFLT4 HFLT5 HFLT6 HFLT7 HFLT8 HFLT9 HFLT10 HFLT11 HFLT12 HFLT13 HFLT14 HFLT15 VDDP VSS rowdec
XWA WWLEN ISO WP FLT CLR VDDP VSS wassist

* sixteen columns
XAR WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 HFLT0 HFLT1 HFLT2 HFLT3 HFLT4 HFLT5 HFLT6 HFLT7 HFLT8 HFLT9 HFLT10 HFLT11 HFLT12 HFLT13 HFLT14 HFLT15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 WEN CLR ISO PRE_N LEN RET VDDP VDD VSS array

* control lines across the 16 columns, about 50 um each (estimated)
XCg_WEN WEN VSS cparasitic c=10f
XCg_CLR CLR VSS cparasitic c=10f
XCg_PRE_N PRE_N VSS cparasitic c=10f
XCg_LEN LEN VSS cparasitic c=10f
XCg_RET RET VSS cparasitic c=10f
XCg_ISO ISO VSS cparasitic c=10f
.ends core
