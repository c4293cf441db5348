* Blarik read periphery, one per column: precharge, keeper, skewed sense and output latch of one
* read bitline (RBL).
*   pcg = OR(PRE_N, LEN, RET) is the local precharge gate (precharge on while it is low): PRE_N
*   low precharges RBL only once LEN is low here too (interlock: the latch has closed before
*   RBL recovers), and never while RET is high.
*   so = NOR2(RBL, RET) is the high-skew sense (so = stored bit: a stored 1 discharges RBL).
*   The keeper is gated by so: on while RBL is high, and forced on by RET whatever RBL did, so
*   that retention entered right after a read of 1 still brings RBL back to VDD.
*   The latch is transparent while LEN is high and RET low (Q = so); it holds while LEN is low
*   or RET is high. RET cuts its input pull-up directly, ahead of so falling under RET.
* Polarities: PRE_N active low, LEN active high, RET active high. Every node is driven in
* retention; none floats.
* Sizes: NMOS 0.15u/0.13u and PMOS 0.15u or 0.3u/0.13u unless noted, since the few fF inside the
* cell need no more and this kit's NMOS leak least at minimum length. The wide PMOS are drawn
* as 0.15u fingers (ng=4): in this kit a 0.15u finger leaks about a third of what a wide one
* does per um and drives no less. Retention leakage of the cell at 0.6 V tt 27 C: about 20 pA.
.subckt rdper RBL PRE_N LEN RET Q VDD VSS
* inverters: /LEN for the latch (PMOS 0.3u: it closes the latch), /RET for the latch feedback
XPI1 lenb LEN   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNI1 lenb LEN   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPI2 retb RET   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNI2 retb RET   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* pcgb = NOR3(PRE_N, LEN, RET), pcg = /pcgb. The NOR3's series PMOS are long (0.15u/0.5u) on
* purpose: pcg falls about 1 ns after LEN (1.5 ns at ss -20 C), when the read wordline, which
* falls through the decoder at the same clock edge, is down; a precharge against a still-open
* read stack took 40% more RBL charge at tt. Long PMOS also leak less in this kit. The NMOS
* and the inverter turn the precharge off fast when PRE_N rises, well before RWL rises.
XPG1 pg1  RET   VDD VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1
XPG2 pg2  PRE_N pg1 VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1
XPG3 pcgb LEN   pg2 VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1
XNG1 pcgb PRE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNG2 pcgb LEN   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNG3 pcgb RET   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPG4 pcg  pcgb  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNG4 pcg  pcgb  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* precharge: W 0.6u restores RBL (about 16 fF) from 0 to 90% of 0.8 V in about 1.5 ns at
* ss -20 C, within the 8 ns left of the clock-high phase
XPP  RBL  pcg  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
* keeper: a 0.15u/2u PMOS with its gate on VSS sets the current, a 0.15u/0.13u PMOS gated by so
* switches it (so sees a small gate). At RBL = vdd/2: 0.50 uA at ss -20 C and 0.95 uA at
* sf -20 C, against a read stack of 5.9 and 7.6 uA (12x and 8x); 2.4 uA at 1.2 V ff 85 C,
* against 7.5 nA leaked onto RBL by 15 unselected cells holding 1 (300x)
XPK1 pk1  VSS  VDD VDD sg13_lv_pmos w=0.15u l=2u    ng=1
XPK2 RBL  so   pk1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* sense so = NOR2(RBL, RET): series PMOS 0.6u (4 fingers) each against a 0.15u NMOS put the
* trip point high, so so rises early as RBL falls; under RET the series PMOS is off and so is
* held low, so RBL may pass mid-supply while the keeper restores it without a crowbar current
XPS1 ps1  RET  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=4
XPS2 so   RBL  ps1 VDD sg13_lv_pmos w=0.6u  l=0.13u ng=4
XNS1 so   RBL  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS2 so   RET  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* latch input, qb = /so while LEN is high and RET low. Pull-up: so, /LEN, RET in series (RET
* cuts it at once). Pull-down: LEN, so, NMOS 0.6u because qb falling is the read-1 path (under
* RET so only falls, which keeps qb where the feedback holds it)
XPL1 pl1  so   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPL2 pl2  lenb pl1 VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPL3 qb   RET  pl2 VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNL1 qb   LEN  nl1 VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
XNL2 nl1  so   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
* latch feedback, qb = /Q while LEN is low or RET is high; minimum size, it only holds qb
XPF1 pf1  Q    VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPF2 qb   LEN  pf1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPF3 qb   retb pf1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNF1 qb   lenb nf1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNF2 qb   RET  nf1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNF3 nf1  Q    VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* output: Q = /qb drives a kit buffer input and about 3 fF of wire; PMOS 0.6u (4 fingers) for
* the read-1 edge, NMOS 0.45u
XPO  Q    qb   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=4
XNO  Q    qb   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
.ends rdper
