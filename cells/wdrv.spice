* Blarik write driver
.subckt wdrv D WEN CLR ISO WBL WBLB VDDP VSS

* input inverters
* logic NMOS 0.3u, PMOS 0.45u: a few fF inside the cell
* L 0.13u throughout: this kit's NMOS leak least at minimum length
XP1 isob ISO VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN1 isob ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 wenb WEN VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN2 wenb WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3 db D VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN3 db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* drive enable, en = NOR3(/WEN, CLR, ISO)
* series PMOS 0.9u: rise near the inverters'
XP4a en1 wenb VDDP VDDP sg13_lv_pmos w=0.9u l=0.13u ng=1
XP4b en2 CLR  en1 VDDP sg13_lv_pmos w=0.9u l=0.13u ng=1
XP4c en  ISO  en2 VDDP sg13_lv_pmos w=0.9u l=0.13u ng=1
XN4a en wenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4b en CLR  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4c en ISO  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* clear, nclr = NAND2(CLR, /ISO)
* ISO overrides CLR as well as WEN, so both bitlines stay hi-Z under ISO.
* series NMOS 0.6u: the CLR path sets the start of the collapse
XP5a nclr CLR  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XP5b nclr isob VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN5a nclr CLR  n5  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN5b n5   isob VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* WBL pull-up gate, pu1 = NAND2(en, D)
XP6a pu1 en VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XP6b pu1 D  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN6a pu1 en n6  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN6b n6  D  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* WBLB pull-up gate, pu2 = NAND2(en, /D)
XP7a pu2 en VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XP7b pu2 db VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN7a pu2 en n7  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN7b n7  db VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* WBL pull-down gate, pd1 = NAND2(nclr, pu2)
XP8a pd1 nclr VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XP8b pd1 pu2  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN8a pd1 nclr n8  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN8b n8  pu2  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* WBLB pull-down gate, pd2 = NAND2(nclr, pu1)
XP9a pd2 nclr VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XP9b pd2 pu1  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN9a pd2 nclr n9  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN9b n9  pu1  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* bitline drivers
* load about 15 fF a bitline: 16 access junctions and about 10 fF of wire
* NMOS 0.8u: to 0 in about 0.2 ns at 0.8 V ss -20 C; PMOS 1.6u matches it upward
XPO1 WBL  pu1 VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ng=2
XNO1 WBL  pd1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XPO2 WBLB pu2 VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ng=2
XNO2 WBLB pd2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends wdrv
