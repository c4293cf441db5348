* Blarik row header: one PMOS from VDD to the row's cell supply VDDC.
* HFLT high turns it off and floats VDDC for a collapse write; HFLT rests low (the header is on
* in idle and in retention).
.subckt hdr HFLT VDDC VDD
* W 1.2u: restores VDDC (16 cells and about 20 fF of wire) from the collapsed level to 90% of
* 0.8 V in under 1 ns at ss -20 C while the 16 cells regenerate; L 0.13u for speed, its off
* state lasts only the few ns of a write
XMP VDDC HFLT VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends hdr
