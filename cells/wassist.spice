* Blarik write assist: the self-timed write pulse of a row write.
*   WWLEN  in,  active high: rises at the falling clock edge of a write cycle (from the sequencer)
*   RET    in,  active high: retention; blocks a new pulse, never cuts a started one (DR-6)
*   WP     out, active high, rests low: write wordline enable (row decoder: WWL = WP.sel)
*   FLT    out, active high, rests low: float the row's cell supply (row decoder: HFLT = FLT.sel)
*   CLR    out, active high, rests low: both write bitlines low (write drivers), collapses VDDC
* A set-reset latch P is set by WWLEN while RET is low and reset by its own delayed output; all
* three outputs rise with P and end on three taps of one delay chain started by P:
*   CLR = P./tc   FLT = P./tf   WP = P./tw,   tc < tf < tw  (active-high taps, DR-3)
* A done latch, set by the last tap and held while WWLEN stays high, resets P and keeps it reset
* until WWLEN has been low again: one pulse per WWLEN rise, ended by the timer whatever WWLEN or
* RET do after the start. RET gates the set level: a WWLEN still high when RET falls starts a
* pulse (the sequencer, reset by RET, holds WWLEN low then).
* Start-up: no start-up circuit. Every state leads to rest: a set P runs the chain, which sets
* done and resets P; a set done clears as soon as WWLEN is low; the chain nodes follow P. The only
* state with WWLEN low that persists is P = 0, done = 0, chain at rest.
* Timing at ss -20 C 0.8 V (row bench write_margin, WWLEN 50% to output 50%): outputs rise after
* about 1.2 ns; tc ~2.5 ns, tf ~3.2 ns, tw ~6.6 ns. The delay stages charge a node through a
* long-L PMOS (it leaks less than a long NMOS) and sense it with a high-skew inverter, so the
* charge needed grows with supply and speed; the restore stage adds an NMOS gate capacitor
* that takes charge only above its threshold, which keeps tw - tf above 1.1 ns at ff 85 C 1.2 V
* while tw stays under 8 ns at ss -20 C 0.8 V.
* Logic devices: minimum L (this kit's NMOS leaks least at 0.13u). Retention leakage (RET high,
* WWLEN low, 0.6 V, settled transient): 0.51 nA at tt 27 C, 50 nA at ff 85 C; about 40% of it
* is the off PMOS of the three output drivers, 20% the three long-L sense NMOS of the delay stages
* (a stack of minimum-L NMOS there leaks 60 times less but slows the stages 1.5 times at
* ss -20 C and not at ff 85 C, which breaks the restore ordering at 1.2 V).
.subckt wassist WWLEN RET WP FLT CLR VDD VSS
* ---- retb = /RET
XP1 retb RET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN1 retb RET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* ---- pulse latch: pb = /(doneb.(WWLEN.retb + p)), p = /pb
* three-high NMOS stack at 1u: WWLEN to pb in about 0.33 ns at ss -20 C 0.8 V
XN2a pb doneb n3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2b n3 WWLEN n4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2c n4 retb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* hold path: p keeps pb low while doneb is high; RET and WWLEN are then ignored (DR-6)
XN2d n3 p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2a pb doneb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP2b n5 WWLEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2c n5 retb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2d pb p n5 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* p drives the three output gates and the hold path (fan-out about 4)
XP3 p pb VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
XN3 p pb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
* ---- done latch: done = /(twb.x), x = /(WWLEN.done), doneb = /done
* set when the last tap fires (twb low), held while WWLEN is high; cleared by WWLEN low three
* gates after WWLEN has left the set stack of pb, so no second pulse can start
XP4a done twb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4b done x VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4a done twb n6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4b n6 x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP5a x WWLEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5b x done VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN5a x WWLEN n7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN5b n7 done VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP6 doneb done VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN6 doneb done VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* ---- delay chain, three stages; each: node s charged by a weak PMOS once its input falls,
* discharged at once by an NMOS when the input rises (so the chain clears within a few gate
* delays of P falling), sensed by a high-skew inverter (PMOS 2u against NMOS 0.15u/0.6u trips
* near VDD - |Vtp|) whose output t..b falls when the stage has elapsed.
* stage 1, tc (CLR): PMOS 0.15u/0.3u into an NMOS gate capacitor 0.5u x 1u, about 2.5 ns at
* ss -20 C 0.8 V: covers the row decoder, the write drivers' CLR path and the collapse of VDDC
* through 16 cells with the wordline still rising at a 180 mV drop
XS1p s1 pb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XS1n s1 pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC1 VSS s1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XD1p tcb s1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD1n tcb s1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
* stage 2, tf - tc (bitlines carry the word): PMOS 1u/0.13u, no capacitor, about 0.7 ns; a
* longer data phase gave no margin at ss -20 C, a longer tc did
XS2p s2 tcb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS2n s2 tcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2p tfb s2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD2n tfb s2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
* stage 3, tw - tf (header restores VDDC, then 1 ns): PMOS 0.15u/0.5u into an NMOS gate
* capacitor 0.8u x 0.8u, about 3.3 ns at ss -20 C 0.8 V and 1.36 ns at ff 85 C 1.2 V
XS3p s3 tfb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XS3n s3 tfb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3 VSS s3 VSS VSS sg13_lv_nmos w=0.8u l=0.8u ng=1
XD3p twb s3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD3n twb s3 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
* ---- outputs: AND of p and a tap, NAND then inverter driver
* CLR: 16 write-driver CLR inputs (two gates each) and about 30 fF of wire, about 65 fF:
* NMOS 1.6u stack and a 4u/2u driver give a 0.3 ns edge at ss -20 C 0.8 V
XP7a cb p VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP7b cb tcb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN7a cb p n8 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XN7b n8 tcb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP7 CLR cb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
XN7 CLR cb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* FLT: 16 row-gate NAND3 inputs and about 40 um of wire, about 30 fF: 2u/1u driver
XP8a fb p VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XP8b fb tfb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XN8a fb p n9 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN8b n9 tfb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP8 FLT fb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XN8 FLT fb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* WP: same load and the same gate as FLT, so that tw - tf is the stage 3 delay alone
XP9a wb p VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XP9b wb twb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XN9a wb p n10 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN9b n10 twb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP9 WP wb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XN9 WP wb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends wassist
