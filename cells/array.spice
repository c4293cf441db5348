* Blarik array
.subckt array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 HFLT0 HFLT1 HFLT2 HFLT3 HFLT4 HFLT5 HFLT6 HFLT7 HFLT8 HFLT9 HFLT10 HFLT11 HFLT12 HFLT13 HFLT14 HFLT15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 WEN CLR ISO PRE_N LEN RET VDDP VDD VSS
* column c holds bit c; the header of column k serves row k
XC0  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT0 VDDC0 D0 WEN CLR ISO PRE_N LEN RET Q0 VDDP VDD VSS column
XC1  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT1 VDDC1 D1 WEN CLR ISO PRE_N LEN RET Q1 VDDP VDD VSS column
XC2  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT2 VDDC2 D2 WEN CLR ISO PRE_N LEN RET Q2 VDDP VDD VSS column
XC3  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT3 VDDC3 D3 WEN CLR ISO PRE_N LEN RET Q3 VDDP VDD VSS column
XC4  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT4 VDDC4 D4 WEN CLR ISO PRE_N LEN RET Q4 VDDP VDD VSS column
XC5  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT5 VDDC5 D5 WEN CLR ISO PRE_N LEN RET Q5 VDDP VDD VSS column
XC6  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT6 VDDC6 D6 WEN CLR ISO PRE_N LEN RET Q6 VDDP VDD VSS column
XC7  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT7 VDDC7 D7 WEN CLR ISO PRE_N LEN RET Q7 VDDP VDD VSS column
XC8  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT8 VDDC8 D8 WEN CLR ISO PRE_N LEN RET Q8 VDDP VDD VSS column
XC9  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT9 VDDC9 D9 WEN CLR ISO PRE_N LEN RET Q9 VDDP VDD VSS column
XC10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT10 VDDC10 D10 WEN CLR ISO PRE_N LEN RET Q10 VDDP VDD VSS column
XC11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT11 VDDC11 D11 WEN CLR ISO PRE_N LEN RET Q11 VDDP VDD VSS column
XC12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT12 VDDC12 D12 WEN CLR ISO PRE_N LEN RET Q12 VDDP VDD VSS column
XC13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT13 VDDC13 D13 WEN CLR ISO PRE_N LEN RET Q13 VDDP VDD VSS column
XC14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT14 VDDC14 D14 WEN CLR ISO PRE_N LEN RET Q14 VDDP VDD VSS column
XC15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT15 VDDC15 D15 WEN CLR ISO PRE_N LEN RET Q15 VDDP VDD VSS column

* row wires, about 50 um each (estimated)
XCvd0  VDDC0 VSS cparasitic c=10f
XCww0  WWL0 VSS cparasitic c=10f
XCrw0  RWL0 VSS cparasitic c=10f
XCvd1  VDDC1 VSS cparasitic c=10f
XCww1  WWL1 VSS cparasitic c=10f
XCrw1  RWL1 VSS cparasitic c=10f
XCvd2  VDDC2 VSS cparasitic c=10f
XCww2  WWL2 VSS cparasitic c=10f
XCrw2  RWL2 VSS cparasitic c=10f
XCvd3  VDDC3 VSS cparasitic c=10f
XCww3  WWL3 VSS cparasitic c=10f
XCrw3  RWL3 VSS cparasitic c=10f
XCvd4  VDDC4 VSS cparasitic c=10f
XCww4  WWL4 VSS cparasitic c=10f
XCrw4  RWL4 VSS cparasitic c=10f
XCvd5  VDDC5 VSS cparasitic c=10f
XCww5  WWL5 VSS cparasitic c=10f
XCrw5  RWL5 VSS cparasitic c=10f
XCvd6  VDDC6 VSS cparasitic c=10f
XCww6  WWL6 VSS cparasitic c=10f
XCrw6  RWL6 VSS cparasitic c=10f
XCvd7  VDDC7 VSS cparasitic c=10f
XCww7  WWL7 VSS cparasitic c=10f
XCrw7  RWL7 VSS cparasitic c=10f
XCvd8  VDDC8 VSS cparasitic c=10f
XCww8  WWL8 VSS cparasitic c=10f
XCrw8  RWL8 VSS cparasitic c=10f
XCvd9  VDDC9 VSS cparasitic c=10f
XCww9  WWL9 VSS cparasitic c=10f
XCrw9  RWL9 VSS cparasitic c=10f
XCvd10 VDDC10 VSS cparasitic c=10f
XCww10 WWL10 VSS cparasitic c=10f
XCrw10 RWL10 VSS cparasitic c=10f
XCvd11 VDDC11 VSS cparasitic c=10f
XCww11 WWL11 VSS cparasitic c=10f
XCrw11 RWL11 VSS cparasitic c=10f
XCvd12 VDDC12 VSS cparasitic c=10f
XCww12 WWL12 VSS cparasitic c=10f
XCrw12 RWL12 VSS cparasitic c=10f
XCvd13 VDDC13 VSS cparasitic c=10f
XCww13 WWL13 VSS cparasitic c=10f
XCrw13 RWL13 VSS cparasitic c=10f
XCvd14 VDDC14 VSS cparasitic c=10f
XCww14 WWL14 VSS cparasitic c=10f
XCrw14 RWL14 VSS cparasitic c=10f
XCvd15 VDDC15 VSS cparasitic c=10f
XCww15 WWL15 VSS cparasitic c=10f
XCrw15 RWL15 VSS cparasitic c=10f
.ends array
