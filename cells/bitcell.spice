* Blarik bit cell: 8T, cell-supply-collapse write, decoupled single-ended read.
* Stored 1 = Q high = RBL discharged when RWL is high (the read stack is gated by Q).
* The inverters sit on the row's collapsible supply VDDC; their n-wells stay on VDD so that
* the PMOS bodies never forward-bias while VDDC floats.
.subckt bitcell WBL WBLB RBL WWL RWL VDDC VDD VSS
* pull-ups: W 0.3u so the trip point sits near mid-supply at 0.6 V against the 0.2u NMOS;
* L 0.13u is the least-leaking PMOS length that still matches to about 11 mV
XMP1 Q  QB VDDC VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 QB Q  VDDC VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* pull-downs: L 0.13u because this kit's NMOS leaks more as L grows (halo implant),
* W 0.2u for a threshold sigma of about 24 mV at an off-current of 0.5 nA at ff 85 C
XMN1 Q  QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMN2 QB Q  VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
* write access: minimum size; a collapse write needs no beta ratio, the cell supply is floated
XMA1 WBL  WWL Q  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMA2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* read stack: W 0.3u each for about 15 uA at 0.8 V ss -20 C, so RBL (about 20 fF) falls 0.4 V
* in under 1 ns; the stack's series off-devices keep an unselected cell's leak onto RBL in the pA
XMR1 RS  Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2 RBL RWL RS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bitcell
