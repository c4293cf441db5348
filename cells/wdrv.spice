* Blarik write driver, one per column: two tristate drivers for the complementary write bitlines.
*   WEN high, CLR low : WBL = D, WBLB = /D
*   CLR high          : WBL = WBLB = 0 (the collapse phase of a write, whatever D is)
*   WEN and CLR low, or RET high : both hi-Z
* All controls are active high and rest low. Logic:
*   en   = WEN . /CLR . /RET        nclr = /(CLR . /RET)
*   pu1  = /(en . D)   pu2 = /(en . /D)       (PMOS gates, low = pull up)
*   pd1  = /(nclr . pu2)   pd2 = /(nclr . pu1) (NMOS gates, high = pull down)
* Logic devices: NMOS 0.3u/0.13u, PMOS 0.45u/0.13u, enough for the few fF inside the cell;
* 0.13u NMOS because this kit's NMOS leaks least at minimum length.
.subckt wdrv D WEN CLR RET WBL WBLB VDD VSS
* inverters: /RET, /WEN, /D
XP1 retb RET VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN1 retb RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 wenb WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN2 wenb WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3 db D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN3 db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* en = NOR3(/WEN, CLR, RET): three series PMOS at 0.9u to keep its rise near the inverters'
XP4a en1 wenb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XP4b en2 CLR  en1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XP4c en  RET  en2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XN4a en wenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4b en CLR  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4c en RET  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* nclr = NAND2(CLR, /RET): series NMOS at 0.6u, the CLR path sets the collapse start
XP5a nclr CLR  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP5b nclr retb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN5a nclr CLR  n5  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN5b n5   retb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* pu1 = NAND2(en, D)
XP6a pu1 en VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP6b pu1 D  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN6a pu1 en n6  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN6b n6  D  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* pu2 = NAND2(en, /D)
XP7a pu2 en VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP7b pu2 db VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN7a pu2 en n7  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN7b n7  db VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* pd1 = NAND2(nclr, pu2)
XP8a pd1 nclr VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP8b pd1 pu2  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN8a pd1 nclr n8  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN8b n8  pu2  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* pd2 = NAND2(nclr, pu1)
XP9a pd2 nclr VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP9b pd2 pu1  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN9a pd2 nclr n9  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN9b n9  pu1  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* output stages: each bitline carries 16 access junctions and about 10 fF of wire (about 15 fF);
* NMOS 0.8u pulls it to 0 in about 0.2 ns at 0.8 V ss -20 C, PMOS 1.6u matches it upward
XPO1 WBL  pu1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
XNO1 WBL  pd1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XPO2 WBLB pu2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
XNO2 WBLB pd2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends wdrv
