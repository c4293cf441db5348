* Blarik column
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 HFLT HOUT D WEN CLR ISO PRE_N LEN RET Q VDDP VDD VSS
* sixteen cells on one bitline pair and one read bitline
XB0  WBL WBLB RBL WWL0  RWL0  VDDC0  VDD VSS bitcell
XB1  WBL WBLB RBL WWL1  RWL1  VDDC1  VDD VSS bitcell
XB2  WBL WBLB RBL WWL2  RWL2  VDDC2  VDD VSS bitcell
XB3  WBL WBLB RBL WWL3  RWL3  VDDC3  VDD VSS bitcell
XB4  WBL WBLB RBL WWL4  RWL4  VDDC4  VDD VSS bitcell
XB5  WBL WBLB RBL WWL5  RWL5  VDDC5  VDD VSS bitcell
XB6  WBL WBLB RBL WWL6  RWL6  VDDC6  VDD VSS bitcell
XB7  WBL WBLB RBL WWL7  RWL7  VDDC7  VDD VSS bitcell
XB8  WBL WBLB RBL WWL8  RWL8  VDDC8  VDD VSS bitcell
XB9  WBL WBLB RBL WWL9  RWL9  VDDC9  VDD VSS bitcell
XB10 WBL WBLB RBL WWL10 RWL10 VDDC10 VDD VSS bitcell
XB11 WBL WBLB RBL WWL11 RWL11 VDDC11 VDD VSS bitcell
XB12 WBL WBLB RBL WWL12 RWL12 VDDC12 VDD VSS bitcell
XB13 WBL WBLB RBL WWL13 RWL13 VDDC13 VDD VSS bitcell
XB14 WBL WBLB RBL WWL14 RWL14 VDDC14 VDD VSS bitcell
XB15 WBL WBLB RBL WWL15 RWL15 VDDC15 VDD VSS bitcell

* write driver and read periphery, switched supply
XWD D WEN CLR ISO WBL WBLB VDDP VSS wdrv
XRD RBL PRE_N LEN RET Q VDDP VSS rdper

* header of row k, the column's own index
XHD HFLT HOUT VDD hdr
.ends column
