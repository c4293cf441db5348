* Blarik clock gate
.subckt clkgate CLK RET ISO GCLK REQ VDD VSS

* Always on. An arbiter decides between CLK's rising edge and the stop request, so GCLK gives whole
* pulses or none: a pulse that has started is ended by a stop only once it has lasted tmin, and
* the gate is re-armed only at a falling edge of CLK. Everything that CLK reaches is static while
* RET, REQ or ISO is high. PMOS that are off in retention are long, NMOS minimum length: this
* kit's NMOS leak least there.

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

* rearm = NOR2(seenb, CLK): a falling edge of CLK after it
XEp1 e1    seenb VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XEp2 rearm CLK   e1  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XEn1 rearm seenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XEn2 rearm CLK   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* en = ok.(rearm + en); enb = /en is the stop request to the arbiter
XFp1 enb ok    VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XFp2 f1  rearm VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XFp3 enb en    f1  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XFn1 enb ok    f2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XFn2 f2  rearm VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XFn3 f2  en    VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XGp en enb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XGn en enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* arbiter, x1 = NAND3(CLK, tb, x2) and x2 = NAND2(enb, x1)
* The first of CLK rising and enb rising to pull its node low wins and holds the other off.
XX1p1 x1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XX1p2 x1 tb  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XX1p3 x1 x2  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XX1n1 x1 CLK m1  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XX1n2 m1 x2  m2  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XX1n3 m2 tb  VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XX2p1 x2 enb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XX2p2 x2 x1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XX2n1 x2 x1  m3  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XX2n2 m3 enb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* metastability filter, g1 = x2 while x1 is low
* The PMOS conducts only once x2 - x1 exceeds its threshold, so g1 stays low while the arbiter
* is undecided: a late edge, never a runt.
XMp g1 x1 x2  VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XMn g1 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* GCLK drives the sequencer's two clock buffers and their wire, about 15 fF
XCp1 g1b g1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XCn1 g1b g1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* 0.15u fingers: a third of the leakage per um of a wide PMOS
XCp2 GCLK g1b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XCn2 GCLK g1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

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
