* Blarik row decoder: static CMOS 2 x (2:4) predecode, NAND3 row gates, inverter wordline drivers.
* Ports, index ascending: AQ0..AQ3 RWLEN WP FLT RET RWL0..RWL15 WWL0..WWL15 HFLT0..HFLT15 VDD VSS.
*   WWL[r]  = WP . sel(r)             write wordline, high only during the self-timed write pulse
*   HFLT[r] = FLT . sel(r)            float of row r's header (active high, rests low)
*   RWL[r]  = RWLEN . /RET . sel(r)   read wordline, held low in retention
* sel(r), r = 4 h + l: pl[l] decodes AQ1 AQ0, ph[h] decodes AQ3 AQ2.
* The decoder is static and idle in retention, where its leakage counts in the periphery budget: all L are
* 0.13u, since this kit's NMOS leak least at minimum length.

* One row gate: NAND3 and an inverter driver. NAND3 NMOS 0.6u (three in series), PMOS 0.45u.
* The driver's size is set per use (wn, wp).
.subckt rowdec_gate EN PH PL OUT VDD VSS wn=0.5u wp=1.0u
XPa nb EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XPb nb PH VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XPc nb PL VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNa nb EN m1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNb m1 PH m2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNc m2 PL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPd OUT nb VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XNd OUT nb VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends rowdec_gate

* One predecode output: NOR2, high only when both inputs are low. It drives twelve NAND3 inputs (about 12 fF
* with wire): PMOS 1.2u in series for a rise near the fall of its 0.3u NMOS.
.subckt rowdec_nor2 A B Y VDD VSS
XPa m  A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPb Y  B m   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNa Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNb Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rowdec_nor2

* Inverter for the address complements: NMOS 0.3u, PMOS 0.45u (two predecode gates each)
.subckt rowdec_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
.ends rowdec_inv

.subckt rowdec AQ0 AQ1 AQ2 AQ3 RWLEN WP FLT RET RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 HFLT0 HFLT1 HFLT2 HFLT3 HFLT4 HFLT5 HFLT6 HFLT7 HFLT8 HFLT9 HFLT10 HFLT11 HFLT12 HFLT13 HFLT14 HFLT15 VDD VSS
* address complements
XI0 AQ0 AB0 VDD VSS rowdec_inv
XI1 AQ1 AB1 VDD VSS rowdec_inv
XI2 AQ2 AB2 VDD VSS rowdec_inv
XI3 AQ3 AB3 VDD VSS rowdec_inv
* read enable, blocked by RET: rwe = NOR2(/RWLEN, RET); it drives 16 NAND3 inputs
XI4 RWLEN rlb VDD VSS rowdec_inv
XPr1 r1  rlb VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=2
XPr2 rwe RET r1  VDD sg13_lv_pmos w=1.8u l=0.13u ng=2
XNr1 rwe rlb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNr2 rwe RET VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* predecode, low pair: pl0 = /AQ1 /AQ0, pl1 = /AQ1 AQ0, pl2 = AQ1 /AQ0, pl3 = AQ1 AQ0
XL0 AQ1 AQ0 pl0 VDD VSS rowdec_nor2
XL1 AQ1 AB0 pl1 VDD VSS rowdec_nor2
XL2 AB1 AQ0 pl2 VDD VSS rowdec_nor2
XL3 AB1 AB0 pl3 VDD VSS rowdec_nor2
* predecode, high pair, the same on AQ3 AQ2
XH0 AQ3 AQ2 ph0 VDD VSS rowdec_nor2
XH1 AQ3 AB2 ph1 VDD VSS rowdec_nor2
XH2 AB3 AQ2 ph2 VDD VSS rowdec_nor2
XH3 AB3 AB2 ph3 VDD VSS rowdec_nor2
* write wordlines: driver NMOS 0.5u, PMOS 1.0u for 32 access gates and about 40 um of wire (about 15 fF)
XW0  WP  ph0 pl0 WWL0  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW1  WP  ph0 pl1 WWL1  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW2  WP  ph0 pl2 WWL2  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW3  WP  ph0 pl3 WWL3  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW4  WP  ph1 pl0 WWL4  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW5  WP  ph1 pl1 WWL5  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW6  WP  ph1 pl2 WWL6  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW7  WP  ph1 pl3 WWL7  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW8  WP  ph2 pl0 WWL8  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW9  WP  ph2 pl1 WWL9  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW10 WP  ph2 pl2 WWL10 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW11 WP  ph2 pl3 WWL11 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW12 WP  ph3 pl0 WWL12 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW13 WP  ph3 pl1 WWL13 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW14 WP  ph3 pl2 WWL14 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XW15 WP  ph3 pl3 WWL15 VDD VSS rowdec_gate wn=0.5u wp=1.0u
* header floats: driver NMOS 0.3u, PMOS 0.6u for one header gate (1.2u) and the wire to its column
XF0  FLT ph0 pl0 HFLT0  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF1  FLT ph0 pl1 HFLT1  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF2  FLT ph0 pl2 HFLT2  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF3  FLT ph0 pl3 HFLT3  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF4  FLT ph1 pl0 HFLT4  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF5  FLT ph1 pl1 HFLT5  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF6  FLT ph1 pl2 HFLT6  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF7  FLT ph1 pl3 HFLT7  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF8  FLT ph2 pl0 HFLT8  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF9  FLT ph2 pl1 HFLT9  VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF10 FLT ph2 pl2 HFLT10 VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF11 FLT ph2 pl3 HFLT11 VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF12 FLT ph3 pl0 HFLT12 VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF13 FLT ph3 pl1 HFLT13 VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF14 FLT ph3 pl2 HFLT14 VDD VSS rowdec_gate wn=0.3u wp=0.6u
XF15 FLT ph3 pl3 HFLT15 VDD VSS rowdec_gate wn=0.3u wp=0.6u
* read wordlines: driver NMOS 0.5u, PMOS 1.0u for 16 read-access gates and about 40 um of wire
XR0  rwe ph0 pl0 RWL0  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR1  rwe ph0 pl1 RWL1  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR2  rwe ph0 pl2 RWL2  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR3  rwe ph0 pl3 RWL3  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR4  rwe ph1 pl0 RWL4  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR5  rwe ph1 pl1 RWL5  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR6  rwe ph1 pl2 RWL6  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR7  rwe ph1 pl3 RWL7  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR8  rwe ph2 pl0 RWL8  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR9  rwe ph2 pl1 RWL9  VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR10 rwe ph2 pl2 RWL10 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR11 rwe ph2 pl3 RWL11 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR12 rwe ph3 pl0 RWL12 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR13 rwe ph3 pl1 RWL13 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR14 rwe ph3 pl2 RWL14 VDD VSS rowdec_gate wn=0.5u wp=1.0u
XR15 rwe ph3 pl3 RWL15 VDD VSS rowdec_gate wn=0.5u wp=1.0u
.ends rowdec
