* Blarik write assist
.subckt wassist WWLEN ISO WP FLT CLR VDDP VSS

* isob = /ISO
* logic at L 0.13u throughout: this kit's NMOS leak least at minimum length
XP1 isob ISO VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
XN1 isob ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* pulse latch, pb = /(doneb.(WWLEN.isob + p))
* No start-up circuit is needed: every state runs to rest once WWLEN is low.
* set stack, three high at 1u: WWLEN to pb in about 0.33 ns at ss -20 C 0.8 V
XN2a pb doneb n3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2b n3 WWLEN n4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2c n4 isob VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* hold path
* Once set, p holds pb low until done rises, so ISO and WWLEN cannot cut a started pulse.
XN2d n3 p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2a pb doneb VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XP2b n5 WWLEN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2c n5 isob VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2d pb p n5 VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
* p, fan-out about 4: three output gates and the hold path
XP3 p pb VDDP VDDP sg13_lv_pmos w=1.8u l=0.13u ng=1
XN3 p pb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* done latch, done = /(twb.x), x = /(WWLEN.done)
* The last tap sets it and WWLEN holds it. WWLEN low clears it three gates after WWLEN has
* left the set stack of pb, so a second pulse cannot start.
XP4a done twb VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4b done x VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4a done twb n6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4b n6 x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP5a x WWLEN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5b x done VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
XN5a x WWLEN n7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN5b n7 done VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* doneb
XP6 doneb done VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XN6 doneb done VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* delay chain
* Stages 1 and 2 charge their node through a weak PMOS, stage 3 through a resistor, and each
* senses it with a high-skew inverter (trip near VDDP - |Vtp|). An NMOS clears the node at once,
* so the chain is back at rest a few gate delays after p falls.
* The sense NMOS are single 0.15u/0.6u devices, not stacks: a stack of short ones leaks 60
* times less but slows the stages 1.5 times at ss -20 C and not at ff 85 C, which breaks the
* restore ordering at 1.2 V.

* stage 1, tc
* PMOS 0.15u/0.3u into a 0.5u x 1u gate: about 2.5 ns at ss -20 C 0.8 V
* covers the decoder, the drivers' CLR path and the collapse of VDDC through 16 cells with
* WWL still rising, at a 180 mV drop
XS1p s1 pb VDDP VDDP sg13_lv_pmos w=0.15u l=0.3u ng=1
XS1n s1 pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC1 VSS s1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XD1p tcb s1 VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=1
XD1n tcb s1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1

* stage 2, tf - tc, data on the bitlines
* PMOS 1u/0.13u, no capacitor: about 0.7 ns
* a longer data phase gave no margin at ss -20 C, a longer tc did
XS2p s2 tcb VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1
XS2n s2 tcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2p tfb s2 VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=1
XD2n tfb s2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1

* stage 3, tw - tf, VDDC restore
* Charge s3 through rppd, not a weak PMOS: a MOS-limited stage shrinks 3.5 times from
* ss -20 C 0.8 V to ff -20 C 1.2 V, faster than the header's restore, and left under 1 ns of
* restore lead at ff -20 C 1.2 V. The PMOS gate capacitor takes its charge only below
* VDDP - |Vtp|, early on the RC ramp, so the stage lengthens with the supply: about 2.3 ns
* at ss -20 C 0.8 V and 1.4 ns at ff -20 C 1.2 V. The switch is off at rest, so the resistor
* carries no static current.
* switch 1u/0.13u: small against the resistor at ss -20 C 0.8 V
XS3p s3r tfb VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1
* rppd, not rhigh: 1.22 times from best to worst case against 1.67 for rhigh, and a small
* temperature coefficient; 0.5u x 67u, about 34 kOhm
XR3 s3r s3 VSS rppd w=0.5e-6 l=67e-6 m=1 b=0
XS3n s3 tfb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* PMOS gate capacitor 1.6u x 1.6u, about 30 fF while inverted
XC3 VDDP s3 VDDP VDDP sg13_lv_pmos w=1.6u l=1.6u ng=1
* sense PMOS 1u: a 2u one cost 0.1 ns at ss -20 C 0.8 V for the same lead at ff
XD3p twb s3 VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1
XD3n twb s3 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1

* outputs, NAND2 and driver each
* CLR = p./tc
* load about 65 fF: 16 write-driver CLR inputs (two gates each), about 30 fF of wire
* NMOS stack 1.6u and a 4u/2u driver: 0.3 ns edge at ss -20 C 0.8 V
XP7a cb p VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1
XP7b cb tcb VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1
XN7a cb p n8 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XN7b n8 tcb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP7 CLR cb VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=4
XN7 CLR cb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* FLT = p./tf
* load about 30 fF: 16 row-gate NAND3 inputs, about 40 um of wire; driver 2u/1u
XP8a fb p VDDP VDDP sg13_lv_pmos w=0.9u l=0.13u ng=1
XP8b fb tfb VDDP VDDP sg13_lv_pmos w=0.9u l=0.13u ng=1
XN8a fb p n9 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN8b n9 tfb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP8 FLT fb VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
XN8 FLT fb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* WP = p./tw
* same load and gates as FLT, so tw - tf is the stage 3 delay alone
XP9a wb p VDDP VDDP sg13_lv_pmos w=0.9u l=0.13u ng=1
XP9b wb twb VDDP VDDP sg13_lv_pmos w=0.9u l=0.13u ng=1
XN9a wb p n10 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN9b n10 twb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP9 WP wb VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
XN9 WP wb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends wassist
