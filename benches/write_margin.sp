* Blarik write margin

.option klu

* supplies
VDD vdd 0 {vdd}
VWL vwl 0 pwl(0 {vdd} 1 {vdd})

* inputs through the sequencer's output buffers, 150 ps edges
VWIN win 0 pwl(0 0 1n 0 1.15n {vdd} 11n {vdd} 11.15n 0 21n 0 21.15n {vdd} 31n {vdd} 31.15n 0)
xbw wwlen win vdd 0 sg13g2_buf_1
VIIN iin 0 0
xbi iso iin vdd 0 sg13g2_buf_1
* WEN with WWLEN, as the sequencer makes it; the data from the clock's rising edge
VEIN ein 0 pwl(0 0 1n 0 1.15n {vdd} 11n {vdd} 11.15n 0 21n 0 21.15n {vdd} 31n {vdd} 31.15n 0)
xbe wen ein_a vdd 0 sg13g2_buf_4
xde ein_d ein vdd 0 sg13g2_dlygate4sd3_1
xae ein_a ein ein_d vdd 0 sg13g2_and2_1
VD0 d0in 0 pwl(0 0 0.3n 0 0.45n {vdd} 11n {vdd} 11.15n 0)
xbd0 d0 d0in vdd 0 sg13g2_buf_1
VDL dlin 0 pwl(0 0 0.3n 0 0.45n {vdd})
xbdl dl dlin vdd 0 sg13g2_buf_4

* write assist and its loads
xw wwlen iso wp flt clr vdd 0 wassist
* WP and FLT: 15 more row gates and 40 um of wire; CLR: 16 drivers and 30 fF of wire
xcwp wp 0 cparasitic c=25f
xcfl flt 0 cparasitic c=25f
xccl clr 0 cparasitic c=30f

* selected row: gate and wordline driver at the row decoder's sizes, the driver on VWL
XGWp1 wpn wp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWp2 wpn vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWp3 wpn vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWn1 wpn wp gw1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGWn2 gw1 vdd gw2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGWn3 gw2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XDWp wwl wpn vwl vwl sg13_lv_pmos w=1.0u l=0.13u ng=1
XDWn wwl wpn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcww wwl 0 cparasitic c=10f

* selected row: gate and header driver at the row decoder's sizes
XGFp1 fln flt vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFp2 fln vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFp3 fln vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFn1 fln flt gf1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGFn2 gf1 vdd gf2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGFn3 gf2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XDFp hflt fln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XDFn hflt fln 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xchf hflt 0 cparasitic c=5f

* header and cell supply wire
xh hflt vddc vdd hdr
xcvc vddc 0 cparasitic c=20f

* row: judged cell xc0, load cells xc1..xc15, read ports idle
xc0 wbl0 wblb0 vdd wwl 0 vddc vdd 0 bitcell
xc1 wbl1 wblb1 vdd wwl 0 vddc vdd 0 bitcell
xc2 wbl2 wblb2 vdd wwl 0 vddc vdd 0 bitcell
xc3 wbl3 wblb3 vdd wwl 0 vddc vdd 0 bitcell
xc4 wbl4 wblb4 vdd wwl 0 vddc vdd 0 bitcell
xc5 wbl5 wblb5 vdd wwl 0 vddc vdd 0 bitcell
xc6 wbl6 wblb6 vdd wwl 0 vddc vdd 0 bitcell
xc7 wbl7 wblb7 vdd wwl 0 vddc vdd 0 bitcell
xc8 wbl8 wblb8 vdd wwl 0 vddc vdd 0 bitcell
xc9 wbl9 wblb9 vdd wwl 0 vddc vdd 0 bitcell
xc10 wbl10 wblb10 vdd wwl 0 vddc vdd 0 bitcell
xc11 wbl11 wblb11 vdd wwl 0 vddc vdd 0 bitcell
xc12 wbl12 wblb12 vdd wwl 0 vddc vdd 0 bitcell
xc13 wbl13 wblb13 vdd wwl 0 vddc vdd 0 bitcell
xc14 wbl14 wblb14 vdd wwl 0 vddc vdd 0 bitcell
xc15 wbl15 wblb15 vdd wwl 0 vddc vdd 0 bitcell

* write drivers, one a column
xd0 d0 wen clr iso wbl0 wblb0 vdd 0 wdrv
xd1 dl wen clr iso wbl1 wblb1 vdd 0 wdrv
xd2 dl wen clr iso wbl2 wblb2 vdd 0 wdrv
xd3 dl wen clr iso wbl3 wblb3 vdd 0 wdrv
xd4 dl wen clr iso wbl4 wblb4 vdd 0 wdrv
xd5 dl wen clr iso wbl5 wblb5 vdd 0 wdrv
xd6 dl wen clr iso wbl6 wblb6 vdd 0 wdrv
xd7 dl wen clr iso wbl7 wblb7 vdd 0 wdrv
xd8 dl wen clr iso wbl8 wblb8 vdd 0 wdrv
xd9 dl wen clr iso wbl9 wblb9 vdd 0 wdrv
xd10 dl wen clr iso wbl10 wblb10 vdd 0 wdrv
xd11 dl wen clr iso wbl11 wblb11 vdd 0 wdrv
xd12 dl wen clr iso wbl12 wblb12 vdd 0 wdrv
xd13 dl wen clr iso wbl13 wblb13 vdd 0 wdrv
xd14 dl wen clr iso wbl14 wblb14 vdd 0 wdrv
xd15 dl wen clr iso wbl15 wblb15 vdd 0 wdrv

* bitlines: 15 more access junctions and the wire
xcb0 wbl0 0 cparasitic c=10f
xcbb0 wblb0 0 cparasitic c=10f
xcb1 wbl1 0 cparasitic c=10f
xcbb1 wblb1 0 cparasitic c=10f
xcb2 wbl2 0 cparasitic c=10f
xcbb2 wblb2 0 cparasitic c=10f
xcb3 wbl3 0 cparasitic c=10f
xcbb3 wblb3 0 cparasitic c=10f
xcb4 wbl4 0 cparasitic c=10f
xcbb4 wblb4 0 cparasitic c=10f
xcb5 wbl5 0 cparasitic c=10f
xcbb5 wblb5 0 cparasitic c=10f
xcb6 wbl6 0 cparasitic c=10f
xcbb6 wblb6 0 cparasitic c=10f
xcb7 wbl7 0 cparasitic c=10f
xcbb7 wblb7 0 cparasitic c=10f
xcb8 wbl8 0 cparasitic c=10f
xcbb8 wblb8 0 cparasitic c=10f
xcb9 wbl9 0 cparasitic c=10f
xcbb9 wblb9 0 cparasitic c=10f
xcb10 wbl10 0 cparasitic c=10f
xcbb10 wblb10 0 cparasitic c=10f
xcb11 wbl11 0 cparasitic c=10f
xcbb11 wblb11 0 cparasitic c=10f
xcb12 wbl12 0 cparasitic c=10f
xcbb12 wblb12 0 cparasitic c=10f
xcb13 wbl13 0 cparasitic c=10f
xcbb13 wblb13 0 cparasitic c=10f
xcb14 wbl14 0 cparasitic c=10f
xcbb14 wblb14 0 cparasitic c=10f
xcb15 wbl15 0 cparasitic c=10f
xcbb15 wblb15 0 cparasitic c=10f

* start word
* Each Q is pulled to its start level through 1 mS in the operating point only, so that each
* search run can start from 0x0000 or 0xFFFF.
Vstart0 start0 0 pwl(0 0 1 0)
Vstartl startl 0 pwl(0 0 1 0)
Vpull pull 0 pwl(0 1m 10p 0)
Bstart0 0 xc0.q i = v(pull)*(v(start0) - v(xc0.q))
Bstart1 0 xc1.q i = v(pull)*(v(startl) - v(xc1.q))
Bstart2 0 xc2.q i = v(pull)*(v(startl) - v(xc2.q))
Bstart3 0 xc3.q i = v(pull)*(v(startl) - v(xc3.q))
Bstart4 0 xc4.q i = v(pull)*(v(startl) - v(xc4.q))
Bstart5 0 xc5.q i = v(pull)*(v(startl) - v(xc5.q))
Bstart6 0 xc6.q i = v(pull)*(v(startl) - v(xc6.q))
Bstart7 0 xc7.q i = v(pull)*(v(startl) - v(xc7.q))
Bstart8 0 xc8.q i = v(pull)*(v(startl) - v(xc8.q))
Bstart9 0 xc9.q i = v(pull)*(v(startl) - v(xc9.q))
Bstart10 0 xc10.q i = v(pull)*(v(startl) - v(xc10.q))
Bstart11 0 xc11.q i = v(pull)*(v(startl) - v(xc11.q))
Bstart12 0 xc12.q i = v(pull)*(v(startl) - v(xc12.q))
Bstart13 0 xc13.q i = v(pull)*(v(startl) - v(xc13.q))
Bstart14 0 xc14.q i = v(pull)*(v(startl) - v(xc14.q))
Bstart15 0 xc15.q i = v(pull)*(v(startl) - v(xc15.q))
.ic v(vddc)={vdd} v(xw.pb)={vdd} v(xw.done)=0

* First guess of every operating point, which each run of the search solves again: each node at the rail
* it rests at before WWLEN rises, the write bitlines high and each cell at mid-supply, where the start
* pull sets it. From it plain Newton converges in about 30 iterations; gmin stepping from 0 V took about
* 230 (plain Newton from 0 V does not converge here).
.nodeset v(clr)=0 v(d0)=0 v(dl)=0 v(ein_a)=0 v(ein_d)=0 v(fln)={vdd} v(flt)=0 v(gf1)=0 v(gf2)=0 v(gw1)=0
+ v(gw2)=0 v(hflt)=0 v(iso)=0 v(wen)=0 v(wp)=0 v(wpn)={vdd} v(wwl)=0 v(wwlen)=0
.nodeset v(xae.net2)=0 v(xae.net4)={vdd} v(xbd0.net1)={vdd} v(xbdl.net1)={vdd} v(xbe.net1)={vdd}
+ v(xbi.net1)={vdd} v(xbw.net1)={vdd} v(xde.net1)={vdd} v(xde.net2)=0 v(xde.net3)={vdd}
.nodeset v(xw.cb)={vdd} v(xw.doneb)={vdd} v(xw.fb)={vdd} v(xw.isob)={vdd} v(xw.n3)={vdd} v(xw.n4)=0
+ v(xw.n5)={vdd} v(xw.n6)=0 v(xw.n7)=0 v(xw.n8)=0 v(xw.n9)=0 v(xw.n10)=0 v(xw.p)=0 v(xw.s1)=0 v(xw.s2)=0
+ v(xw.s3)=0 v(xw.s3r)=0 v(xw.tcb)={vdd} v(xw.tfb)={vdd} v(xw.twb)={vdd} v(xw.wb)={vdd} v(xw.x)={vdd}
.nodeset v(wbl0)={vdd} v(wblb0)={vdd} v(xc0.q)={vdd/2} v(xc0.qb)={vdd/2} v(xc0.rs)=0
.nodeset v(wbl1)={vdd} v(wblb1)={vdd} v(xc1.q)={vdd/2} v(xc1.qb)={vdd/2} v(xc1.rs)=0
.nodeset v(wbl2)={vdd} v(wblb2)={vdd} v(xc2.q)={vdd/2} v(xc2.qb)={vdd/2} v(xc2.rs)=0
.nodeset v(wbl3)={vdd} v(wblb3)={vdd} v(xc3.q)={vdd/2} v(xc3.qb)={vdd/2} v(xc3.rs)=0
.nodeset v(wbl4)={vdd} v(wblb4)={vdd} v(xc4.q)={vdd/2} v(xc4.qb)={vdd/2} v(xc4.rs)=0
.nodeset v(wbl5)={vdd} v(wblb5)={vdd} v(xc5.q)={vdd/2} v(xc5.qb)={vdd/2} v(xc5.rs)=0
.nodeset v(wbl6)={vdd} v(wblb6)={vdd} v(xc6.q)={vdd/2} v(xc6.qb)={vdd/2} v(xc6.rs)=0
.nodeset v(wbl7)={vdd} v(wblb7)={vdd} v(xc7.q)={vdd/2} v(xc7.qb)={vdd/2} v(xc7.rs)=0
.nodeset v(wbl8)={vdd} v(wblb8)={vdd} v(xc8.q)={vdd/2} v(xc8.qb)={vdd/2} v(xc8.rs)=0
.nodeset v(wbl9)={vdd} v(wblb9)={vdd} v(xc9.q)={vdd/2} v(xc9.qb)={vdd/2} v(xc9.rs)=0
.nodeset v(wbl10)={vdd} v(wblb10)={vdd} v(xc10.q)={vdd/2} v(xc10.qb)={vdd/2} v(xc10.rs)=0
.nodeset v(wbl11)={vdd} v(wblb11)={vdd} v(xc11.q)={vdd/2} v(xc11.qb)={vdd/2} v(xc11.rs)=0
.nodeset v(wbl12)={vdd} v(wblb12)={vdd} v(xc12.q)={vdd/2} v(xc12.qb)={vdd/2} v(xc12.rs)=0
.nodeset v(wbl13)={vdd} v(wblb13)={vdd} v(xc13.q)={vdd/2} v(xc13.qb)={vdd/2} v(xc13.rs)=0
.nodeset v(wbl14)={vdd} v(wblb14)={vdd} v(xc14.q)={vdd/2} v(xc14.qb)={vdd/2} v(xc14.rs)=0
.nodeset v(wbl15)={vdd} v(wblb15)={vdd} v(xc15.q)={vdd/2} v(xc15.qb)={vdd/2} v(xc15.rs)=0
.nodeset v(xd0.db)={vdd} v(xd0.en)=0 v(xd0.en1)=0 v(xd0.en2)=0 v(xd0.isob)={vdd} v(xd0.n5)=0 v(xd0.n6)=0
+ v(xd0.n7)=0 v(xd0.n8)=0 v(xd0.n9)=0 v(xd0.nclr)={vdd} v(xd0.pd1)=0 v(xd0.pd2)=0 v(xd0.pu1)={vdd}
+ v(xd0.pu2)={vdd} v(xd0.wenb)={vdd}
.nodeset v(xd1.db)={vdd} v(xd1.en)=0 v(xd1.en1)=0 v(xd1.en2)=0 v(xd1.isob)={vdd} v(xd1.n5)=0 v(xd1.n6)=0
+ v(xd1.n7)=0 v(xd1.n8)=0 v(xd1.n9)=0 v(xd1.nclr)={vdd} v(xd1.pd1)=0 v(xd1.pd2)=0 v(xd1.pu1)={vdd}
+ v(xd1.pu2)={vdd} v(xd1.wenb)={vdd}
.nodeset v(xd2.db)={vdd} v(xd2.en)=0 v(xd2.en1)=0 v(xd2.en2)=0 v(xd2.isob)={vdd} v(xd2.n5)=0 v(xd2.n6)=0
+ v(xd2.n7)=0 v(xd2.n8)=0 v(xd2.n9)=0 v(xd2.nclr)={vdd} v(xd2.pd1)=0 v(xd2.pd2)=0 v(xd2.pu1)={vdd}
+ v(xd2.pu2)={vdd} v(xd2.wenb)={vdd}
.nodeset v(xd3.db)={vdd} v(xd3.en)=0 v(xd3.en1)=0 v(xd3.en2)=0 v(xd3.isob)={vdd} v(xd3.n5)=0 v(xd3.n6)=0
+ v(xd3.n7)=0 v(xd3.n8)=0 v(xd3.n9)=0 v(xd3.nclr)={vdd} v(xd3.pd1)=0 v(xd3.pd2)=0 v(xd3.pu1)={vdd}
+ v(xd3.pu2)={vdd} v(xd3.wenb)={vdd}
.nodeset v(xd4.db)={vdd} v(xd4.en)=0 v(xd4.en1)=0 v(xd4.en2)=0 v(xd4.isob)={vdd} v(xd4.n5)=0 v(xd4.n6)=0
+ v(xd4.n7)=0 v(xd4.n8)=0 v(xd4.n9)=0 v(xd4.nclr)={vdd} v(xd4.pd1)=0 v(xd4.pd2)=0 v(xd4.pu1)={vdd}
+ v(xd4.pu2)={vdd} v(xd4.wenb)={vdd}
.nodeset v(xd5.db)={vdd} v(xd5.en)=0 v(xd5.en1)=0 v(xd5.en2)=0 v(xd5.isob)={vdd} v(xd5.n5)=0 v(xd5.n6)=0
+ v(xd5.n7)=0 v(xd5.n8)=0 v(xd5.n9)=0 v(xd5.nclr)={vdd} v(xd5.pd1)=0 v(xd5.pd2)=0 v(xd5.pu1)={vdd}
+ v(xd5.pu2)={vdd} v(xd5.wenb)={vdd}
.nodeset v(xd6.db)={vdd} v(xd6.en)=0 v(xd6.en1)=0 v(xd6.en2)=0 v(xd6.isob)={vdd} v(xd6.n5)=0 v(xd6.n6)=0
+ v(xd6.n7)=0 v(xd6.n8)=0 v(xd6.n9)=0 v(xd6.nclr)={vdd} v(xd6.pd1)=0 v(xd6.pd2)=0 v(xd6.pu1)={vdd}
+ v(xd6.pu2)={vdd} v(xd6.wenb)={vdd}
.nodeset v(xd7.db)={vdd} v(xd7.en)=0 v(xd7.en1)=0 v(xd7.en2)=0 v(xd7.isob)={vdd} v(xd7.n5)=0 v(xd7.n6)=0
+ v(xd7.n7)=0 v(xd7.n8)=0 v(xd7.n9)=0 v(xd7.nclr)={vdd} v(xd7.pd1)=0 v(xd7.pd2)=0 v(xd7.pu1)={vdd}
+ v(xd7.pu2)={vdd} v(xd7.wenb)={vdd}
.nodeset v(xd8.db)={vdd} v(xd8.en)=0 v(xd8.en1)=0 v(xd8.en2)=0 v(xd8.isob)={vdd} v(xd8.n5)=0 v(xd8.n6)=0
+ v(xd8.n7)=0 v(xd8.n8)=0 v(xd8.n9)=0 v(xd8.nclr)={vdd} v(xd8.pd1)=0 v(xd8.pd2)=0 v(xd8.pu1)={vdd}
+ v(xd8.pu2)={vdd} v(xd8.wenb)={vdd}
.nodeset v(xd9.db)={vdd} v(xd9.en)=0 v(xd9.en1)=0 v(xd9.en2)=0 v(xd9.isob)={vdd} v(xd9.n5)=0 v(xd9.n6)=0
+ v(xd9.n7)=0 v(xd9.n8)=0 v(xd9.n9)=0 v(xd9.nclr)={vdd} v(xd9.pd1)=0 v(xd9.pd2)=0 v(xd9.pu1)={vdd}
+ v(xd9.pu2)={vdd} v(xd9.wenb)={vdd}
.nodeset v(xd10.db)={vdd} v(xd10.en)=0 v(xd10.en1)=0 v(xd10.en2)=0 v(xd10.isob)={vdd} v(xd10.n5)=0
+ v(xd10.n6)=0 v(xd10.n7)=0 v(xd10.n8)=0 v(xd10.n9)=0 v(xd10.nclr)={vdd} v(xd10.pd1)=0 v(xd10.pd2)=0
+ v(xd10.pu1)={vdd} v(xd10.pu2)={vdd} v(xd10.wenb)={vdd}
.nodeset v(xd11.db)={vdd} v(xd11.en)=0 v(xd11.en1)=0 v(xd11.en2)=0 v(xd11.isob)={vdd} v(xd11.n5)=0
+ v(xd11.n6)=0 v(xd11.n7)=0 v(xd11.n8)=0 v(xd11.n9)=0 v(xd11.nclr)={vdd} v(xd11.pd1)=0 v(xd11.pd2)=0
+ v(xd11.pu1)={vdd} v(xd11.pu2)={vdd} v(xd11.wenb)={vdd}
.nodeset v(xd12.db)={vdd} v(xd12.en)=0 v(xd12.en1)=0 v(xd12.en2)=0 v(xd12.isob)={vdd} v(xd12.n5)=0
+ v(xd12.n6)=0 v(xd12.n7)=0 v(xd12.n8)=0 v(xd12.n9)=0 v(xd12.nclr)={vdd} v(xd12.pd1)=0 v(xd12.pd2)=0
+ v(xd12.pu1)={vdd} v(xd12.pu2)={vdd} v(xd12.wenb)={vdd}
.nodeset v(xd13.db)={vdd} v(xd13.en)=0 v(xd13.en1)=0 v(xd13.en2)=0 v(xd13.isob)={vdd} v(xd13.n5)=0
+ v(xd13.n6)=0 v(xd13.n7)=0 v(xd13.n8)=0 v(xd13.n9)=0 v(xd13.nclr)={vdd} v(xd13.pd1)=0 v(xd13.pd2)=0
+ v(xd13.pu1)={vdd} v(xd13.pu2)={vdd} v(xd13.wenb)={vdd}
.nodeset v(xd14.db)={vdd} v(xd14.en)=0 v(xd14.en1)=0 v(xd14.en2)=0 v(xd14.isob)={vdd} v(xd14.n5)=0
+ v(xd14.n6)=0 v(xd14.n7)=0 v(xd14.n8)=0 v(xd14.n9)=0 v(xd14.nclr)={vdd} v(xd14.pd1)=0 v(xd14.pd2)=0
+ v(xd14.pu1)={vdd} v(xd14.pu2)={vdd} v(xd14.wenb)={vdd}
.nodeset v(xd15.db)={vdd} v(xd15.en)=0 v(xd15.en1)=0 v(xd15.en2)=0 v(xd15.isob)={vdd} v(xd15.n5)=0
+ v(xd15.n6)=0 v(xd15.n7)=0 v(xd15.n8)=0 v(xd15.n9)=0 v(xd15.nclr)={vdd} v(xd15.pd1)=0 v(xd15.pd2)=0
+ v(xd15.pu1)={vdd} v(xd15.pu2)={vdd} v(xd15.wenb)={vdd}

.save v(wwlen) v(wp) v(flt) v(clr) v(wwl) v(hflt) v(vddc) v(xc0.qb) v(xc1.qb) v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)

.control
* Make every kept vector here, in the constant plot, so that it outlives each run's plot.
let vd = @vdd[dc]
let hv = vd/2
let v90 = 0.9*vd
let v10 = 0.1*vd
let grid = (vd - 0.35)/64
let t_wr1 = -1
let t_cl1 = -1
let t_cf1 = -1
let t_fr1 = -1
let t_ff1 = -1
let t_wpr1 = -1
let t_wpf1 = -1
let t_wlr1 = -1
let t_wlf1 = -1
let t_hr1 = -1
let t_q0c = -1
let t_q1c = -1
let t_vr1 = -1
let t_wlf2 = -1
let t_vr2 = -1
let fr0 = -1
let fw0 = -1
let fr1 = -1
let fw1 = -1
let fr2 = -1
let fw2 = -1
let tstart = 0
let tcol = 0
let e1 = 0
let e2 = 0
let rl1 = 0
let rl2 = 0
let tc_ns = 0
let tf_ns = 0
let tw_ns = 0
let wwl_end_ns = 0
let t_collapse_ns = 0
let clr_cover_ns = 0
let restore_lead_ns = 0
let flt_rest_mv = 0
let wm_mv = 0
let ok_cc = 0
let ok_rl = 0
let ok_fr = 0
let tcheck = 14n
let lo = 0
let k = 0
let drop = 0
let vw = 0
let bad = 0
let n = 0
let write = 0
let known = 0
let stride = 0
let mode = 0
let start0 = 0
let startload = 0
let data0 = 0
let dataload = 0
let new0 = 0
let newload = 0
let hi = 64
let pass = vector(4)*0 - 1
let fail = vector(4)*0 + 65

* time a T2 at drop 0, with the input edges
echo timing run: T2 at drop 0
tran 0.2n 36n
* waveforms of the timing write for the datasheet
set wr_singlescale
set wr_vecnames
wrdata write_wave.txt v(wwl) v(hflt) v(vddc) v(xc0.q) v(xc0.qb)
meas tran t_wr1 when v(wwlen)=$&hv rise=1
meas tran t_cl1 when v(clr)=$&hv rise=1
meas tran t_cf1 when v(clr)=$&hv fall=1
meas tran t_fr1 when v(flt)=$&hv rise=1
meas tran t_ff1 when v(flt)=$&hv fall=1
meas tran t_wpr1 when v(wp)=$&hv rise=1
meas tran t_wpf1 when v(wp)=$&hv fall=1
meas tran t_wlr1 when v(wwl)=$&hv rise=1
meas tran t_wlf1 when v(wwl)=$&hv fall=1
meas tran t_hr1 when v(hflt)=$&hv rise=1
meas tran t_q0c when v(xc0.qb)=$&v10 fall=1
meas tran t_q1c when v(xc1.qb)=$&v10 fall=1
meas tran t_vr1 when v(vddc)=$&v90 rise=1
meas tran t_wlf2 when v(wwl)=$&hv fall=2
meas tran t_vr2 when v(vddc)=$&v90 rise=2

* take pulse widths and the end of the write
if (t_cl1 gt 0) and (t_cf1 gt 0)
  let tc_ns = (t_cf1 - t_cl1)*1e9
end
if (t_fr1 gt 0) and (t_ff1 gt 0)
  let tf_ns = (t_ff1 - t_fr1)*1e9
end
if (t_wpr1 gt 0) and (t_wpf1 gt 0)
  let tw_ns = (t_wpf1 - t_wpr1)*1e9
end
if (t_wr1 gt 0) and (t_wlf1 gt 0)
  let wwl_end_ns = (t_wlf1 - t_wr1)*1e9
end

* time the collapse of cells 0 and 1
if (t_hr1 gt 0) and (t_wlr1 gt 0) and (t_q0c gt 0) and (t_q1c gt 0)
  let tstart = (t_hr1 gt t_wlr1)*t_hr1 + (t_hr1 le t_wlr1)*t_wlr1
  let tcol = (t_q0c gt t_q1c)*t_q0c + (t_q0c le t_q1c)*t_q1c
  let t_collapse_ns = (tcol - tstart)*1e9
  if t_cf1 gt 0
    let clr_cover_ns = (t_cf1 - tcol)*1e9
    let ok_cc = 1
  end
end

* take the worse restore lead
if (t_wlf1 gt 0) and (t_vr1 gt 0) and (t_wlf2 gt 0) and (t_vr2 gt 0)
  let rl1 = (t_wlf1 - t_vr1)*1e9
  let rl2 = (t_wlf2 - t_vr2)*1e9
  let restore_lead_ns = (rl1 lt rl2)*rl1 + (rl1 ge rl2)*rl2
  let ok_rl = 1
end

* find the peaks of HFLT and WWL at rest
if (t_wr1 gt 0) and (t_wlf1 gt 0) and (t_wlf2 gt 0)
  let e1 = t_wlf1 + 1n
  let e2 = t_wlf2 + 1n
  meas tran fr0 max v(hflt) from=0 to=$&t_wr1
  meas tran fw0 max v(wwl) from=0 to=$&t_wr1
  meas tran fr1 max v(hflt) from=$&e1 to=21n
  meas tran fw1 max v(wwl) from=$&e1 to=21n
  meas tran fr2 max v(hflt) from=$&e2 to=36n
  meas tran fw2 max v(wwl) from=$&e2 to=36n
  if (fr0 gt -1) and (fw0 gt -1) and (fr1 gt -1) and (fw1 gt -1) and (fr2 gt -1) and (fw2 gt -1)
    let flt_rest_mv = fr0
    let flt_rest_mv = (fw0 gt flt_rest_mv)*fw0 + (fw0 le flt_rest_mv)*flt_rest_mv
    let flt_rest_mv = (fr1 gt flt_rest_mv)*fr1 + (fr1 le flt_rest_mv)*flt_rest_mv
    let flt_rest_mv = (fw1 gt flt_rest_mv)*fw1 + (fw1 le flt_rest_mv)*flt_rest_mv
    let flt_rest_mv = (fr2 gt flt_rest_mv)*fr2 + (fr2 le flt_rest_mv)*flt_rest_mv
    let flt_rest_mv = (fw2 gt flt_rest_mv)*fw2 + (fw2 le flt_rest_mv)*flt_rest_mv
    let flt_rest_mv = 1000*flt_rest_mv
    let ok_fr = 1
  end
end

* judge each search run 1.2 ns after WWL falls
if t_wlf1 gt 0
  let tcheck = t_wlf1 + 1.2n
end
destroy $curplot

* Search T2, then T1 at its result, on steps of (vdd - 0.35 V)/64.
* Step 0 is taken to pass and step 64 to fail; a write that passed at one step is taken to pass
* below it, and one that failed to fail above it. The first step comes from the collapse time and
* the supply (a least-squares fit to the 260 runs of the sign-off of 2026-12-25, 2.9 steps rms at
* 0.8 V): a poor guess costs runs, never resolution.
let k = 32
if t_collapse_ns gt 0
  let k = floor((0.0073 + 0.0971*vd - 0.1903*ln(t_collapse_ns))/grid + 0.5)
end
let k = (k lt 1) + (k gt 63)*63 + (k ge 1)*(k le 63)*k
let lo = 0
let hi = 64
let stride = 1
let mode = 1
while mode lt 8

  * T2 writes 0xFFFF -> 0xFFFE, then 0x0000 -> 0xFFFF; T1 writes 0x0000 -> 0x0001
  let write = 2
  if mode ge 5
    let write = 3
  end
  let drop = k*grid
  let bad = 0
  while write gt 0
    let known = (k le pass[write]) + 2*(k ge fail[write])
    let bad = (known eq 2)
    if known eq 0

      * set start word, data and drop; the data are at their levels from the start, WEN rises with WWLEN
      let start0 = 0
      let startload = 0
      let data0 = vd
      let dataload = vd
      if write eq 2
        let start0 = vd
        let startload = vd
        let data0 = 0
      end
      if write eq 3
        let dataload = 0
      end
      let new0 = data0/vd
      let newload = dataload/vd
      let vw = vd - drop
      alter vwl pwl = [ 0 $&vw 1 $&vw ]
      alter vein pwl = [ 0 0 1e-9 0 1.15e-9 $&vd 11e-9 $&vd 11.15e-9 0 ]
      alter vstart0 pwl = [ 0 $&start0 1 $&start0 ]
      alter vstartl pwl = [ 0 $&startload 1 $&startload ]
      alter vd0 pwl = [ 0 $&data0 1 $&data0 ]
      alter vdl pwl = [ 0 $&dataload 1 $&dataload ]
      tran 0.2n $&tcheck

      * count failing cells: the judged one within 10% of the rails, loads past vdd/2
      let n = length(time) - 1
      let bad = new0*((v(xc0.q)[n] lt v90) + (v(xc0.qb)[n] gt v10))
      let bad = bad + (1 - new0)*((v(xc0.q)[n] gt v10) + (v(xc0.qb)[n] lt v90))
      foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let bad = bad + ((v(xc{$c}.q)[n] gt hv) ne newload)
      end
      echo search: write $&write drop $&drop failing $&bad
      destroy $curplot
      if bad eq 0
        let pass[write] = k
      else
        let fail[write] = k
      end
    end
    let write = (write eq 2)*(bad eq 0)
  end

  * step T2: stride up from a pass or down from a fail, then bisect
  if mode le 4
    if bad eq 0
      let lo = k
    else
      let hi = k
    end
    if mode eq 1
      let mode = 2 + (bad gt 0)
    else
      if ((mode eq 2) and (bad gt 0)) or ((mode eq 3) and (bad eq 0))
        let mode = 4
      end
      if mode lt 4
        let stride = 2*stride
      end
    end
    let k = (mode eq 2)*(lo + stride) + (mode eq 3)*(hi - stride)
    if (k ge hi) or (k le lo)
      let mode = 4
      let k = floor((lo + hi)/2)
    end
    if (mode eq 4) and (hi - lo le 1)
      let mode = 5
      let k = lo
    end
  else

    * step T1: at the T2 result, then stride down and bisect
    if mode eq 5
      let mode = 8
      if bad gt 0
        let hi = lo
        let lo = 0
        let stride = 1
        let mode = 6
      end
    else
      if bad eq 0
        let lo = k
      else
        let hi = k
      end
      if (mode eq 6) and (bad eq 0)
        let mode = 7
      end
      if mode eq 6
        let stride = 2*stride
      end
    end
    if mode eq 6
      let k = hi - stride
      if k le lo
        let mode = 7
      end
    end
    if mode eq 7
      let k = floor((lo + hi)/2)
      if hi - lo le 1
        let mode = 8
      end
    end
  end
end
let wm_mv = 1000*lo*grid

* print figures
echo wm_mv = $&wm_mv
if tf_ns gt 0
  echo tf_ns = $&tf_ns
end
if tw_ns gt 0
  echo tw_ns = $&tw_ns
end
if tc_ns gt 0
  echo tc_ns = $&tc_ns
end
if wwl_end_ns gt 0
  echo wwl_end_ns = $&wwl_end_ns
end
if t_collapse_ns gt 0
  echo t_collapse_ns = $&t_collapse_ns
end
if ok_cc gt 0
  echo clr_cover_ns = $&clr_cover_ns
end
if ok_rl gt 0
  echo restore_lead_ns = $&restore_lead_ns
end
if ok_fr gt 0
  echo flt_rest_mv = $&flt_rest_mv
end
.endc
.end
