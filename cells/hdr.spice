* Blarik row header
.subckt hdr HFLT VDDC VDD

* header, off while HFLT is high
* W 1.2u: VDDC (16 cells, about 20 fF of wire) back from collapse to 90% of 0.8 V in under
* 1 ns at ss -20 C while the cells regenerate
* L 0.13u for speed: it is off only for the few ns of a write
XMP VDDC HFLT VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends hdr
