* Blarik row decoder

* row gate
.subckt rowdec_gate EN PH PL OUT VDDP VSS wn=0.5u wp=1.0u

* NAND3, NMOS 0.6u (three in series), PMOS 0.45u
XPa nb EN VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XPb nb PH VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XPc nb PL VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XNa nb EN m1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNb m1 PH m2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNc m2 PL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* driver, sized per use (wn, wp)
XPd OUT nb VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1
XNd OUT nb VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends rowdec_gate

* predecode output, NOR2
* load twelve NAND3 inputs, about 12 fF with wire
* series PMOS 1.2u: rise near the fall of the 0.3u NMOS
.subckt rowdec_nor2 A B Y VDDP VSS
XPa m  A VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1
XPb Y  B m   VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1
XNa Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNb Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rowdec_nor2

* address inverter
* NMOS 0.3u, PMOS 0.45u: two predecode gates each
.subckt rowdec_inv A Y VDDP VSS
XP Y A VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
.ends rowdec_inv

.subckt rowdec AQ0 AQ1 AQ2 AQ3 RWLEN WP FLT RET ISO RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 HFLT0 HFLT1 HFLT2 HFLT3 HFLT4 HFLT5 HFLT6 HFLT7 HFLT8 HFLT9 HFLT10 HFLT11 HFLT12 HFLT13 HFLT14 HFLT15 VDDP VSS
* address complements
XI0 AQ0 AB0 VDDP VSS rowdec_inv
XI1 AQ1 AB1 VDDP VSS rowdec_inv
XI2 AQ2 AB2 VDDP VSS rowdec_inv
XI3 AQ3 AB3 VDDP VSS rowdec_inv

* read enable, rwe = NOR2(/RWLEN, RET)
* RET blocks every read wordline from the start of retention, ahead of ISO and the clamps.
* PMOS 1.8u, NMOS 0.6u: 16 NAND3 inputs
XI4 RWLEN rlb VDDP VSS rowdec_inv
XPr1 r1  rlb VDDP VDDP sg13_lv_pmos w=1.8u l=0.13u ng=2
XPr2 rwe RET r1  VDDP sg13_lv_pmos w=1.8u l=0.13u ng=2
XNr1 rwe rlb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNr2 rwe RET VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* predecode, low pair
* pl0 = /AQ1./AQ0, pl1 = /AQ1.AQ0, pl2 = AQ1./AQ0, pl3 = AQ1.AQ0
XL0 AQ1 AQ0 pl0 VDDP VSS rowdec_nor2
XL1 AQ1 AB0 pl1 VDDP VSS rowdec_nor2
XL2 AB1 AQ0 pl2 VDDP VSS rowdec_nor2
XL3 AB1 AB0 pl3 VDDP VSS rowdec_nor2

* predecode, high pair
* ph0 to ph3 the same on AQ3 AQ2; row r = 4 h + l
XH0 AQ3 AQ2 ph0 VDDP VSS rowdec_nor2
XH1 AQ3 AB2 ph1 VDDP VSS rowdec_nor2
XH2 AB3 AQ2 ph2 VDDP VSS rowdec_nor2
XH3 AB3 AB2 ph3 VDDP VSS rowdec_nor2

* write wordlines, WWL = WP.sel
* driver NMOS 0.5u, PMOS 1.0u: 32 access gates and about 40 um of wire (about 15 fF)
XW0  WP  ph0 pl0 WWL0  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW1  WP  ph0 pl1 WWL1  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW2  WP  ph0 pl2 WWL2  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW3  WP  ph0 pl3 WWL3  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW4  WP  ph1 pl0 WWL4  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW5  WP  ph1 pl1 WWL5  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW6  WP  ph1 pl2 WWL6  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW7  WP  ph1 pl3 WWL7  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW8  WP  ph2 pl0 WWL8  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW9  WP  ph2 pl1 WWL9  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW10 WP  ph2 pl2 WWL10 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW11 WP  ph2 pl3 WWL11 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW12 WP  ph3 pl0 WWL12 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW13 WP  ph3 pl1 WWL13 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW14 WP  ph3 pl2 WWL14 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XW15 WP  ph3 pl3 WWL15 VDDP VSS rowdec_gate wn=0.5u wp=1.0u

* header floats, HFLT = FLT.sel
* driver NMOS 0.3u, PMOS 0.6u: one 1.2u header gate and the wire to its column
XF0  FLT ph0 pl0 HFLT0  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF1  FLT ph0 pl1 HFLT1  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF2  FLT ph0 pl2 HFLT2  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF3  FLT ph0 pl3 HFLT3  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF4  FLT ph1 pl0 HFLT4  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF5  FLT ph1 pl1 HFLT5  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF6  FLT ph1 pl2 HFLT6  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF7  FLT ph1 pl3 HFLT7  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF8  FLT ph2 pl0 HFLT8  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF9  FLT ph2 pl1 HFLT9  VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF10 FLT ph2 pl2 HFLT10 VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF11 FLT ph2 pl3 HFLT11 VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF12 FLT ph3 pl0 HFLT12 VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF13 FLT ph3 pl1 HFLT13 VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF14 FLT ph3 pl2 HFLT14 VDDP VSS rowdec_gate wn=0.3u wp=0.6u
XF15 FLT ph3 pl3 HFLT15 VDDP VSS rowdec_gate wn=0.3u wp=0.6u

* read wordlines, RWL = rwe.sel
* driver NMOS 0.5u, PMOS 1.0u: 16 read-access gates and about 40 um of wire
XR0  rwe ph0 pl0 RWL0  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR1  rwe ph0 pl1 RWL1  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR2  rwe ph0 pl2 RWL2  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR3  rwe ph0 pl3 RWL3  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR4  rwe ph1 pl0 RWL4  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR5  rwe ph1 pl1 RWL5  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR6  rwe ph1 pl2 RWL6  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR7  rwe ph1 pl3 RWL7  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR8  rwe ph2 pl0 RWL8  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR9  rwe ph2 pl1 RWL9  VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR10 rwe ph2 pl2 RWL10 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR11 rwe ph2 pl3 RWL11 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR12 rwe ph3 pl0 RWL12 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR13 rwe ph3 pl1 RWL13 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR14 rwe ph3 pl2 RWL14 VDDP VSS rowdec_gate wn=0.5u wp=1.0u
XR15 rwe ph3 pl3 RWL15 VDDP VSS rowdec_gate wn=0.5u wp=1.0u

* wordline clamps
* VDDP is off in retention, so these NMOS hold every WWL, RWL and HFLT low while ISO is
* high, against a driver that floats or powers up high as VDDP comes back.
* W 2u: beats the 1u driver PMOS to under 10% of VDD at ff 1.2 V
XKW0 WWL0 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW1 WWL1 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW2 WWL2 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW3 WWL3 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW4 WWL4 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW5 WWL5 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW6 WWL6 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW7 WWL7 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW8 WWL8 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW9 WWL9 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW10 WWL10 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW11 WWL11 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW12 WWL12 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW13 WWL13 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW14 WWL14 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKW15 WWL15 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR0 RWL0 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR1 RWL1 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR2 RWL2 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR3 RWL3 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR4 RWL4 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR5 RWL5 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR6 RWL6 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR7 RWL7 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR8 RWL8 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR9 RWL9 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR10 RWL10 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR11 RWL11 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR12 RWL12 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR13 RWL13 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR14 RWL14 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XKR15 RWL15 ISO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* HFLT clamps
* W 1.2u against the 0.6u header driver
XKF0 HFLT0 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF1 HFLT1 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF2 HFLT2 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF3 HFLT3 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF4 HFLT4 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF5 HFLT5 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF6 HFLT6 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF7 HFLT7 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF8 HFLT8 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF9 HFLT9 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF10 HFLT10 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF11 HFLT11 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF12 HFLT12 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF13 HFLT13 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF14 HFLT14 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XKF15 HFLT15 ISO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends rowdec
