* Blarik read periphery
.subckt rdper RBL PRE_N LEN RET Q VDDP VSS

* latch control inverters
* /LEN PMOS 0.3u: it closes the latch
* other logic 0.15u or 0.3u at L 0.13u: this kit's NMOS leak least at minimum length
XPI1 lenb LEN   VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNI1 lenb LEN   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPI2 retb RET   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XNI2 retb RET   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* precharge gate, pcg = OR3(PRE_N, LEN, RET)
* The series PMOS are long (0.15u/0.5u) to turn the precharge on late: pcg falls about 1 ns
* after LEN falls (1.5 ns at ss -20 C), once the read wordline is down. A precharge against a
* still-open read stack took 40% more RBL charge at tt; the long PMOS also leak less.
* short NMOS and inverter: precharge off well before RWL rises
XPG1 pg1  RET   VDDP VDDP sg13_lv_pmos w=0.15u l=0.5u  ng=1
XPG2 pg2  PRE_N pg1 VDDP sg13_lv_pmos w=0.15u l=0.5u  ng=1
XPG3 pcgb LEN   pg2 VDDP sg13_lv_pmos w=0.15u l=0.5u  ng=1
XNG1 pcgb PRE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNG2 pcgb LEN   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNG3 pcgb RET   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPG4 pcg  pcgb  VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNG4 pcg  pcgb  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* precharge
* W 0.6u: RBL (about 16 fF) from 0 to 90% of 0.8 V in about 1.5 ns at ss -20 C, within
* the 8 ns left of the clock-high phase
XPP  RBL  pcg  VDDP VDDP sg13_lv_pmos w=0.6u  l=0.13u ng=1

* keeper
* A long PMOS with its gate on VSS sets the current and a short one on so switches it, which
* keeps the gate load on so small.
* at RBL = VDDP/2: 0.50 uA at ss -20 C and 0.95 uA at sf -20 C against a read stack of
* 5.9 and 7.6 uA (12x, 8x); 2.4 uA at 1.2 V ff 85 C against 7.5 nA leaked by 15 unselected
* cells holding 1 (300x)
XPK1 pk1  VSS  VDDP VDDP sg13_lv_pmos w=0.15u l=2u    ng=1
XPK2 RBL  so   pk1 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1

* sense, so = NOR2(RBL, RET)
* Wide PMOS here and in the output are drawn as 0.15u fingers (ng=4): in this kit a 0.15u
* finger leaks about a third as much per um as a wide device and drives no less.
* series PMOS 0.6u against 0.15u NMOS: high trip, so rises early as RBL falls
* RET holds so low, which forces the keeper on: a retention entered right after a read of 1
* brings RBL back to VDDP, and RBL crosses mid-supply without a crowbar current in the sense.
XPS1 ps1  RET  VDDP VDDP sg13_lv_pmos w=0.6u  l=0.13u ng=4
XPS2 so   RBL  ps1 VDDP sg13_lv_pmos w=0.6u  l=0.13u ng=4
XNS1 so   RBL  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS2 so   RET  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* latch input, qb = /so
* pull-up so, /LEN, RET in series: RET cuts it ahead of so falling
* pull-down NMOS 0.6u: qb falling is the read-1 path
* Under RET the node so can only fall, which leaves qb where the feedback holds it.
XPL1 pl1  so   VDDP VDDP sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPL2 pl2  lenb pl1 VDDP sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPL3 qb   RET  pl2 VDDP sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNL1 qb   LEN  nl1 VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
XNL2 nl1  so   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1

* latch feedback, qb = /Q
* minimum size: it only holds qb
XPF1 pf1  Q    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XPF2 qb   LEN  pf1 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XPF3 qb   retb pf1 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XNF1 qb   lenb nf1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNF2 qb   RET  nf1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNF3 nf1  Q    VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* output, Q = /qb
* load a kit buffer input and about 3 fF of wire
* PMOS 0.6u (4 fingers) for the read-1 edge, NMOS 0.45u
XPO  Q    qb   VDDP VDDP sg13_lv_pmos w=0.6u  l=0.13u ng=4
XNO  Q    qb   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
.ends rdper
