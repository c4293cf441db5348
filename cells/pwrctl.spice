* Blarik retention controller and power switch
.subckt pwrctl RET ISO VDDP VDD VSS

* retn = /RET
* long PMOS: off in retention
XPI1 retn RET VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XNI1 retn RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- entry delay, RET rising to setn falling
* Each stage charges its node through a long PMOS into an NMOS gate, as the write assist does,
* and clears it at once. The gate takes charge only above its threshold, so the delay is
* shortest cold at 1.2 V. It must outlast a read registered just before RET, whose word is
* sampled 22 ns after its edge: 28 ns at ff -20 C 1.2 V, 76 ns at ss -20 C 0.8 V, 96 ns at
* ss 85 C 0.8 V. The nodes stay high in retention, where such a gate leaks about 6 pA/um2 at
* 27 C: hence the small gate. RET here is the clock gate's REQ, held until ISO has risen.
* charge: 0.15u/4.5u, about 24 ns a stage at ss -20 C 0.8 V
XE1p entry1 retn VDD VDD sg13_lv_pmos w=0.15u l=4.5u ng=1
* clear: 0.3u, well under 1 ns
XE1n entry1 retn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* timing gate: 2.4 um2
XE1c VSS entry1 VSS VSS sg13_lv_nmos w=2u l=1.2u ng=1
* sense, trips high: PMOS 0.5u/0.3u against 0.15u/0.6u; the PMOS is off in retention
XE1sp entry1n entry1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XE1sn entry1n entry1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
* Once the sense starts to fall, this PMOS lifts the node at about 20 times the charging current,
* so the sense snaps instead of following the node through its gain region for nanoseconds; the
* clear NMOS overpowers it. Such a slow edge let the whole-circuit transient jump to a wrong state
* or stop as ISO rose.
XE1f entry1 entry1n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* stage 2, as stage 1
XE2p entry2 entry1n VDD VDD sg13_lv_pmos w=0.15u l=4.5u ng=1
XE2n entry2 entry1n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XE2c VSS entry2 VSS VSS sg13_lv_nmos w=2u l=1.2u ng=1
XE2sp entry2n entry2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XE2sn entry2n entry2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
XE2f entry2 entry2n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* stage 3, as stage 1
XE3p entry3 entry2n VDD VDD sg13_lv_pmos w=0.15u l=4.5u ng=1
XE3n entry3 entry2n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XE3c VSS entry3 VSS VSS sg13_lv_nmos w=2u l=1.2u ng=1
XE3sp setn entry3 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XE3sn setn entry3 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
XE3f entry3 setn VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* ---- VDDP detector, nogood = NOR2(RET, VDDP)
* VDDP sits at an intermediate level through retention: RET cuts the PMOS path there, which
* would otherwise carry crowbar current. nogood falls once VDD - VDDP is below about one PMOS
* threshold, at 56% to 58% of VDD over the corners; a stronger PMOS does not move it at
* ss -20 C. The wake delay covers the rest of the ramp, about 2 ns there.
* PMOS 1u: strong against the NMOS, so the trip sits high
XDp1 det1 RET VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
XDp2 nogood VDDP det1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
* NMOS on VDDP: a weak stack of two 0.15u
XDn1 nogood VDDP det2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDn2 det2 VDDP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDn3 nogood RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- wake delay, VDDP good to resetn falling
* Stage 1 is NOR2(RET, nogood) with its charging PMOS in series, so it counts only while RET is
* low and VDDP good, and clears at once on either. The stages use a 0.3u charging PMOS and a
* larger gate than the entry delay; their nodes are low in retention, so the gates do not leak.
* The sense NMOS share a footer that RET turns off: a 0.15u/0.6u NMOS leaks 35 pA at 27 C and
* 5 nA at 85 C. A stack of short NMOS leaks less, but runs 3.3 times slower at ss -20 C than
* at ff 85 C, which leaves too little over the write pulse at ff 85 C.
* footer: 0.5u, carries three sense currents
XWF foot retn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* RET side of the charging path: off in retention, long
XW1p1 wake0 RET VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
* charge: 0.15u/0.3u, about 4 ns a stage at ss -20 C 0.8 V
XW1p2 wake1 nogood wake0 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XW1n1 wake1 RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW1n2 wake1 nogood VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* timing gate: 3.9 um2
XW1c VSS wake1 VSS VSS sg13_lv_nmos w=3u l=1.3u ng=1
* sense, trips high: the PMOS is on in retention
XW1sp wake1n wake1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XW1sn wake1n wake1 foot VSS sg13_lv_nmos w=0.15u l=0.6u ng=1

* stage 2
XW2p wake2 wake1n VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XW2n wake2 wake1n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW2c VSS wake2 VSS VSS sg13_lv_nmos w=3u l=1.3u ng=1
XW2sp wake2n wake2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XW2sn wake2n wake2 foot VSS sg13_lv_nmos w=0.15u l=0.6u ng=1

* stage 3
XW3p wake3 wake2n VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XW3n wake3 wake2n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW3c VSS wake3 VSS VSS sg13_lv_nmos w=3u l=1.3u ng=1
XW3sp resetn wake3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XW3sn resetn wake3 foot VSS sg13_lv_nmos w=0.15u l=0.6u ng=1

* ---- isolation latch, state = NAND2(setn, staten), staten = NAND2(resetn, state)
* setn falls only with RET high and resetn only with RET low, so the latch settles from any
* start. The PMOS are off in retention and long.
XLp1 state setn VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XLp2 state staten VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XLn1 state setn lat1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XLn2 lat1 staten VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* staten drives the ISO driver, about 15 fF
XLp3 staten resetn VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XLp4 staten state VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XLn3 staten resetn lat2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XLn4 lat2 state VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* ---- ISO driver, about 200 fF
* PMOS 4u: ISO rises in about 2 ns (10% to 90%) at ss -20 C 0.8 V
XOp ISO staten VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* pull-down off in retention: a stack of two 2u, ISO falls in about 3.5 ns at ss -20 C
XOn1 ISO staten iso1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XOn2 iso1 staten VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ---- switch gate, sleep = AND2(RET, ISO)
* Take ISO from the pin, so that the switch opens only once the clamps hold; RET alone closes it.
* PMOS off in retention, long
XSp1 sleepn RET VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSp2 sleepn ISO VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XSn1 sleepn RET sl1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSn2 sl1 ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* driver for the switch gate, about 0.6 pF
XGp sleep sleepn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* stack of two 2u: off in retention; turns the switch on in about 4 ns at ss -20 C, which also
* limits the inrush into the decoupling
XGn1 sleep sleepn sg1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XGn2 sg1 sleepn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ---- switch and decoupling
* 24 fingers of 5u at 0.4u: about 100 ohm at ss -20 C 0.8 V, 0.51 nA off at 27 C and 36 nA at
* 85 C (0.6 V, VDDP at 0 V). Wide fingers at 0.3u to 0.5u give the most on-current for a given
* off-current at both temperatures; 0.15u fingers at minimum length leak a third as much per um
* at 27 C but 15% more at 85 C.
XSW VDDP sleep VDD VDD sg13_lv_pmos w=120u l=0.4u ng=24
* about 6 pF: the drop when CLR ends and all 16 drivers charge a bitline within 0.5 ns is 3.2%
* at ss -20 C 0.8 V and 4.9% at ff 85 C 1.2 V, where it is worst. VDDP is off in retention, so
* the gate leakage (1.6 uA at ff 85 C 1.2 V) counts only while awake.
XDC VSS VDDP VSS VSS sg13_lv_nmos w=600u l=1u ng=120

.ends pwrctl
