* Blarik bit cell
.subckt bitcell WBL WBLB RBL WWL RWL VDDC VDD VSS

* pull-ups
* The n-wells sit on VDD, not on the collapsible VDDC, so the PMOS bodies never forward-bias
* while VDDC floats.
* W 0.3u: trip near mid-supply at 0.6 V against the 0.2u NMOS
* L 0.13u: least-leaking PMOS length that still matches to about 11 mV
XMP1 Q  QB VDDC VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 QB Q  VDDC VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* pull-downs
* L 0.13u: this kit's NMOS leak more as L grows (halo implant)
* W 0.2u: Vt sigma about 24 mV, 0.5 nA off at ff 85 C
XMN1 Q  QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMN2 QB Q  VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1

* write access
* minimum size: the cell supply floats in a write, so no beta ratio is needed
XMA1 WBL  WWL Q  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMA2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* read stack, gated by Q
* W 0.3u: about 15 uA at 0.8 V ss -20 C, RBL (about 20 fF) down 0.4 V in under 1 ns
* two in series: an unselected cell leaks only pA onto RBL
XMR1 RS  Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2 RBL RWL RS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bitcell
