* The cells of bench hold_snm
* bitcell
.subckt bitcell WBL WBLB RBL WWL RWL VDDC VDD VSS
XMP1 Q QB VDDC VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 QB Q VDDC VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMA1 WBL WWL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMA2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMR1 RS Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2 RBL RWL RS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bitcell
