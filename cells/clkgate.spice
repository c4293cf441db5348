* Blarik clock gate
.subckt clkgate CLK RET ISO GCLK REQ VDD VSS

* Always on. An arbiter decides between CLK's rising edge and the stop request, so GCLK gives whole
* pulses or none. The edge's request is held inside the gate until the arbiter has decided, so a
* late decision gives a whole pulse, at least tw wide, never one that CLK's fall cuts short. A
* pulse that has started is ended by a stop only once it has lasted tmin, and the gate is re-armed
* only at a falling edge of CLK. Everything that CLK reaches is static while RET, REQ or ISO is
* high. PMOS that are off in retention are long, NMOS minimum length: this kit's NMOS leak least
* there.

* isob = /ISO
XIp isob ISO VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XIn isob ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* retention request held until ISO has risen, REQ = RET + REQ./ISO
* A RET pulse of any width reaches the controller and ends in a whole retention cycle.
XQp1 rq1  RET  VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XQp2 reqb REQ  rq1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQp3 reqb isob rq1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQn1 reqb RET  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XQn2 reqb REQ  rq2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XQn3 rq2  isob VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* REQ drives the controller's input, about 10 fF
XRp REQ reqb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XRn REQ reqb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ok = NOR3(RET, REQ, ISO): RET enters directly, two gates ahead of the arbiter
XKp1 ok1 RET VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XKp2 ok2 REQ ok1 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XKp3 ok  ISO ok2 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XKn1 ok RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKn2 ok REQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKn3 ok ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* seen = ok.(CLK + seen): CLK has been high since ok rose; seenb = /seen
XAp1 seenb ok   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XAp2 a1    CLK  VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XAp3 seenb seen a1  VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XAn1 seenb ok   a2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAn2 a2    CLK  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAn3 a2    seen VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBp seen seenb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XBn seen seenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* rearm = NOR3(seenb, CLK, h): a falling edge of CLK after it, once the held request has cleared,
* so that the stop is released only after x1's hold has let go; h adds one PMOS to the stack and one
* NMOS, at the sizes of the other two, as rearm's timing is half a period
XEp1 e1    seenb VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XEp2 e2    CLK   e1  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XEp3 rearm h     e2  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XEn1 rearm seenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XEn2 rearm CLK   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XEn3 rearm h     VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* en = ok.(rearm + en); enb = /en is the stop request to the arbiter
XFp1 enb ok    VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XFp2 f1  rearm VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XFp3 enb en    f1  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XFn1 enb ok    f2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XFn2 f2  rearm VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XFn3 f2  en    VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XGp en enb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XGn en enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* arbiter, x1 = NAND3(CLK + h.a, tb, x2) and x2 = NAND2(enb, x1)
* The first of CLK rising and enb rising to pull its node low wins and holds the other off. h.a
* holds the edge's request after CLK falls until the arbiter has decided (a falls once GCLK has
* lasted tw or the stop has won), so CLK's fall never withdraws a request that is still being
* decided. Each stack has its regenerating device at the bottom, its source on VSS.
* pull-up: h and a on the supply side keep x0 charged through the high phase, so CLK's fall lifts
* x1 through one device, 0.6u each: with CLK on the supply side GCLK fell 1.1 ns later at ss -20 C
* (a gate-alone deck, not kept: doc/design-notes.md, the clock gate at its balance point)
XX1p4 x0 h   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XX1p5 x0 a   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XX1p1 x1 CLK x0  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XX1p2 x1 tb  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XX1p3 x1 x2  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* CLK's NMOS carries GCLK's rise; the hold pair, at half its width, only keeps x1 down after CLK falls
XX1n1 x1 CLK m1  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XX1n4 x1 h   m0  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XX1n5 m0 a   m1  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XX1n3 m1 tb  m2  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XX1n2 m2 x2  VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XX2p1 x2 enb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XX2p2 x2 x1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XX2n2 x2 enb m3  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XX2n1 m3 x1  VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* contention pull-ups: on only while both requests are up and neither side has won (x1's while the
* stop is requested and GCLK is low, x2's while the edge's request is held and g2 is low)
* At ss -20 C, 0.8 V a CMOS pair balances near 0.4 V, where this kit's NMOS carry about 20 nA/um, and
* a decision there came up to 10 ns late. Lifting both nodes toward VDD puts the balance near 0.5 to
* 0.6 V, where they carry microamps: at most 3.44 ns late there. 0.3u pairs against the 0.8u and
* 0.4u stacks; the current flows only for the nanoseconds of a race.
XE1p1 pe1 en   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XE1p2 x1  GCLK pe1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XE2p1 pe2 g2   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XE2p2 x2  hb   pe2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* metastability filters, g1 = x2 while x1 is low (the edge granted) and g2 = x1 while x2 is low
* (the stop granted)
* Each PMOS conducts only once the difference of the two nodes exceeds its threshold, so g1 and g2
* stay low while the arbiter is undecided: a late edge, never a runt.
XMp g1 x1 x2  VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XMn g1 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* g2 drives two minimum gates (a's NOR and one contention PMOS): minimum size
XSp g2 x2 x1  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSn g2 x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* GCLK drives the sequencer's two clock buffers and their wire, about 15 fF
XCp1 g1b g1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XCn1 g1b g1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* 0.15u fingers: a third of the leakage per um of a wide PMOS
XCp2 GCLK g1b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XCn2 GCLK g1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* ---- the held request: done once GCLK has lasted tw, or once the stop has won
* wd = GCLK through two inverters of L 0.5u: with the loop back through a, h.a and x1, a pulse
* granted after CLK has fallen lasts tw, at least 1.95 ns at ss -20 C, 0.8 V (more than twice the
* kit flip-flop's narrowest pulse, 0.42 ns there)
XW1p w1 GCLK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XW1n w1 GCLK VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XW2p wd w1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XW2n wd w1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
* a = NOR2(g2, wd): the request is not done yet; it drives four gates of 0.3u to 0.6u, none of them
* on GCLK's rising path, so minimum NMOS and 0.3u PMOS; the outer PMOS long, off in retention
XNp1 n1 g2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XNp2 a  wd n1  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNn1 a  g2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNn2 a  wd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* h = MAJ(CLK, a, h): set by CLK while not done, cleared once CLK is low and the request done; hb = /h
* A majority gate, not a ratioed latch: it holds without a fight at every corner. Off in retention
* (a low), with CLK on inner devices only, so a running clock switches no node there. The CLK.a
* branch, 0.3u, sets h within the high phase; the branches through h only hold it: minimum width.
* h drives the hold pair (0.6u and 0.4u gates) and rearm: a 0.3u inverter, its PMOS long, off in
* retention.
XHMn1 hb  CLK hm1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XHMn2 hm1 a   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XHMn3 hb  CLK hm2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHMn4 hb  a   hm2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHMn5 hm2 h   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XHMp1 hp1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XHMp2 hb  a   hp1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XHMp3 hp2 h   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XHMp4 hb  CLK hp2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XHMp5 hb  a   hp2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XHIp h hb VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XHIn h hb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- tmin, GCLK high to gd rising
* The node charges through a long PMOS into an NMOS gate while GCLK is high and clears at once
* when it falls; it rests low, so the gate does not leak in retention. tmin outlasts the high
* phase at 50 MHz at every corner, so a stop cuts a pulse only when CLK stays high longer, and
* an access registered before RET runs a whole cycle. A write cut at tmin still ends before ISO
* rises, as the controller's entry delay is built of the same stages.
* charge: 0.15u/4u, as the controller's entry delay
XDp dl g1b VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
* clear: 0.3u
XDn dl g1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* timing gate: 3.6 um2, one and a half times the controller's
XDc VSS dl VSS VSS sg13_lv_nmos w=3u l=1.2u ng=1
* sense, trips high
XDsp dlb dl VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XDsn dlb dl VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
XHp gd dlb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XHn gd dlb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* cut = enb.(gd + cut): a stopped pulse has lasted tmin; tb = /cut ends it
XTp1 tb  enb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XTp2 t1  gd  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XTp3 tb  cut t1  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XTn1 tb  enb t2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTn2 t2  gd  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTn3 t2  cut VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XUp cut tb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XUn cut tb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends clkgate
