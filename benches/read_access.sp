* read_access: read wordline rise to Q on the column, worst data on the other 15 cells
* Column xa holds 1 in row 10 only (RBL falls alone against the keeper); column xb holds 0 in row 10 and 1
* elsewhere (their leakage pulls on its RBL, and its Q must stay below 10% of vdd or no time is printed).
* Reads of row 10 at the falling edges at 10 and 30 ns; PRE_N reaches the column 300 ps before LEN falls at
* 20 ns, and len_lead_ns is LEN falling to xa's local precharge gate falling.

* the kit's standard cells: signoff drops this line and supplies sg13g2_buf_1 itself; run by hand,
* the kit's .spiceinit finds the file on its source path
.include sg13g2_stdcell.spice

.param tr=150p
vvdd vdd 0 {vdd}

* ---- stimulus at the buffer inputs ----
vpre  pre_s  0 pwl(0 0 10n 0 '10n+tr' {vdd} 19.7n {vdd} '19.7n+tr' 0 30n 0 '30n+tr' {vdd})
vlen  len_s  0 pwl(0 0 10n 0 '10n+tr' {vdd} 20n {vdd} '20n+tr' 0 30n 0 '30n+tr' {vdd} 36n {vdd} '36n+tr' 0)
vrwle rwle_s 0 pwl(0 0 10n 0 '10n+tr' {vdd} 20n {vdd} '20n+tr' 0 30n 0 '30n+tr' {vdd} 36n {vdd} '36n+tr' 0)
vret  ret_s  0 0
* address 10 = AQ3 AQ2 AQ1 AQ0 = 1 0 1 0; write controls and data rest low
vhi   hi_s   0 {vdd}
vlo   lo_s   0 0

* ---- input buffers ----
xbpre  pre_n pre_s  vdd 0 sg13g2_buf_1
xblen  len   len_s  vdd 0 sg13g2_buf_1
xbrwle rwlen rwle_s vdd 0 sg13g2_buf_1
xbret  ret   ret_s  vdd 0 sg13g2_buf_1
xba0   aq0   lo_s   vdd 0 sg13g2_buf_1
xba1   aq1   hi_s   vdd 0 sg13g2_buf_1
xba2   aq2   lo_s   vdd 0 sg13g2_buf_1
xba3   aq3   hi_s   vdd 0 sg13g2_buf_1
xbwp   wp    lo_s   vdd 0 sg13g2_buf_1
xbflt  flt   lo_s   vdd 0 sg13g2_buf_1
xbd    d     lo_s   vdd 0 sg13g2_buf_1
xbwen  wen   lo_s   vdd 0 sg13g2_buf_1
xbclr  clr   lo_s   vdd 0 sg13g2_buf_1

* ---- retention controller and switch: VDDP of the periphery ----
xpc ret iso vddp vdd 0 pwrctl

* ---- row decoder ----
xdec aq0 aq1 aq2 aq3 rwlen wp flt ret iso
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ hflt0 hflt1 hflt2 hflt3 hflt4 hflt5 hflt6 hflt7 hflt8 hflt9 hflt10 hflt11 hflt12 hflt13 hflt14 hflt15
+ vddp 0 rowdec

* ---- the two judged columns: xa is column 0 (its header serves row 0), xb column 1 ----
xa wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ hflt0 vddc0 d wen clr iso pre_n len ret qa vddp vdd 0 column
xb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ hflt1 vddc1 d wen clr iso pre_n len ret qb vddp vdd 0 column

* ---- Q loads: a kit buffer input and 3 fF of wire each ----
xqa qa_o qa vdd 0 sg13g2_buf_1
xcqa qa 0 cparasitic c=3f
xqb qb_o qb vdd 0 sg13g2_buf_1
xcqb qb 0 cparasitic c=3f

* ---- headers of rows 2..15, which sit in the other columns ----
xh2  hflt2  vddc2  vdd hdr
xh3  hflt3  vddc3  vdd hdr
xh4  hflt4  vddc4  vdd hdr
xh5  hflt5  vddc5  vdd hdr
xh6  hflt6  vddc6  vdd hdr
xh7  hflt7  vddc7  vdd hdr
xh8  hflt8  vddc8  vdd hdr
xh9  hflt9  vddc9  vdd hdr
xh10 hflt10 vddc10 vdd hdr
xh11 hflt11 vddc11 vdd hdr
xh12 hflt12 vddc12 vdd hdr
xh13 hflt13 vddc13 vdd hdr
xh14 hflt14 vddc14 vdd hdr
xh15 hflt15 vddc15 vdd hdr

* ---- row wires across the array (about 50 um, 10 fF each), as in the array ----
xcrw0  rwl0  0 cparasitic c=10f
xcvd0  vddc0  0 cparasitic c=10f
xcrw1  rwl1  0 cparasitic c=10f
xcvd1  vddc1  0 cparasitic c=10f
xcrw2  rwl2  0 cparasitic c=10f
xcvd2  vddc2  0 cparasitic c=10f
xcrw3  rwl3  0 cparasitic c=10f
xcvd3  vddc3  0 cparasitic c=10f
xcrw4  rwl4  0 cparasitic c=10f
xcvd4  vddc4  0 cparasitic c=10f
xcrw5  rwl5  0 cparasitic c=10f
xcvd5  vddc5  0 cparasitic c=10f
xcrw6  rwl6  0 cparasitic c=10f
xcvd6  vddc6  0 cparasitic c=10f
xcrw7  rwl7  0 cparasitic c=10f
xcvd7  vddc7  0 cparasitic c=10f
xcrw8  rwl8  0 cparasitic c=10f
xcvd8  vddc8  0 cparasitic c=10f
xcrw9  rwl9  0 cparasitic c=10f
xcvd9  vddc9  0 cparasitic c=10f
xcrw10 rwl10 0 cparasitic c=10f
xcvd10 vddc10 0 cparasitic c=10f
xcrw11 rwl11 0 cparasitic c=10f
xcvd11 vddc11 0 cparasitic c=10f
xcrw12 rwl12 0 cparasitic c=10f
xcvd12 vddc12 0 cparasitic c=10f
xcrw13 rwl13 0 cparasitic c=10f
xcvd13 vddc13 0 cparasitic c=10f
xcrw14 rwl14 0 cparasitic c=10f
xcvd14 vddc14 0 cparasitic c=10f
xcrw15 rwl15 0 cparasitic c=10f
xcvd15 vddc15 0 cparasitic c=10f
xcww10 wwl10 0 cparasitic c=10f

* ---- the other 14 columns' cells on row 10: read-wordline load, each holding 1 ----
xl2  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl3  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl4  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl5  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl6  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl7  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl8  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl9  0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl10 0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl11 0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl12 0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl13 0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl14 0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell
xl15 0 0 vdd wwl10 rwl10 vddc10 vdd 0 bitcell

* ---- solver: plain Newton from zero sends the PSP models to NaN on some mismatch draws; go to gmin stepping
.option noopiter klu

* ---- start states: write bitlines (hi-Z, they leave the operating point singular), then the cells ----
.ic v(xa.wbl)=0 v(xa.wblb)=0 v(xb.wbl)=0 v(xb.wblb)=0
.ic v(xa.xb0_q)=0 v(xa.xb0_qb)={vdd} v(xa.xb1_q)=0 v(xa.xb1_qb)={vdd} v(xa.xb2_q)=0 v(xa.xb2_qb)={vdd} v(xa.xb3_q)=0 v(xa.xb3_qb)={vdd}
.ic v(xa.xb4_q)=0 v(xa.xb4_qb)={vdd} v(xa.xb5_q)=0 v(xa.xb5_qb)={vdd} v(xa.xb6_q)=0 v(xa.xb6_qb)={vdd} v(xa.xb7_q)=0 v(xa.xb7_qb)={vdd}
.ic v(xa.xb8_q)=0 v(xa.xb8_qb)={vdd} v(xa.xb9_q)=0 v(xa.xb9_qb)={vdd} v(xa.xb10_q)={vdd} v(xa.xb10_qb)=0 v(xa.xb11_q)=0 v(xa.xb11_qb)={vdd}
.ic v(xa.xb12_q)=0 v(xa.xb12_qb)={vdd} v(xa.xb13_q)=0 v(xa.xb13_qb)={vdd} v(xa.xb14_q)=0 v(xa.xb14_qb)={vdd} v(xa.xb15_q)=0 v(xa.xb15_qb)={vdd}
.ic v(xb.xb0_q)={vdd} v(xb.xb0_qb)=0 v(xb.xb1_q)={vdd} v(xb.xb1_qb)=0 v(xb.xb2_q)={vdd} v(xb.xb2_qb)=0 v(xb.xb3_q)={vdd} v(xb.xb3_qb)=0
.ic v(xb.xb4_q)={vdd} v(xb.xb4_qb)=0 v(xb.xb5_q)={vdd} v(xb.xb5_qb)=0 v(xb.xb6_q)={vdd} v(xb.xb6_qb)=0 v(xb.xb7_q)={vdd} v(xb.xb7_qb)=0
.ic v(xb.xb8_q)={vdd} v(xb.xb8_qb)=0 v(xb.xb9_q)={vdd} v(xb.xb9_qb)=0 v(xb.xb10_q)=0 v(xb.xb10_qb)={vdd} v(xb.xb11_q)={vdd} v(xb.xb11_qb)=0
.ic v(xb.xb12_q)={vdd} v(xb.xb12_qb)=0 v(xb.xb13_q)={vdd} v(xb.xb13_qb)=0 v(xb.xb14_q)={vdd} v(xb.xb14_qb)=0 v(xb.xb15_q)={vdd} v(xb.xb15_qb)=0
.ic v(xl2.q)={vdd} v(xl2.qb)=0 v(xl3.q)={vdd} v(xl3.qb)=0 v(xl4.q)={vdd} v(xl4.qb)=0 v(xl5.q)={vdd} v(xl5.qb)=0
.ic v(xl6.q)={vdd} v(xl6.qb)=0 v(xl7.q)={vdd} v(xl7.qb)=0 v(xl8.q)={vdd} v(xl8.qb)=0 v(xl9.q)={vdd} v(xl9.qb)=0
.ic v(xl10.q)={vdd} v(xl10.qb)=0 v(xl11.q)={vdd} v(xl11.qb)=0 v(xl12.q)={vdd} v(xl12.qb)=0 v(xl13.q)={vdd} v(xl13.qb)=0
.ic v(xl14.q)={vdd} v(xl14.qb)=0 v(xl15.q)={vdd} v(xl15.qb)=0
* both latches start with Q low
.ic v(xa.xrd_qb)={vdd} v(qa)=0 v(xb.xrd_qb)={vdd} v(qb)=0
* the controller starts awake, in its state with RET low: entry delay clear, wake delay run out, latch
* reset, switch on; without these the operating point ran to NaN at sf_cold and on some draws. They only
* start it: a controller that went to ISO high would clamp RWL10 and no time would be printed. Its own
* start from 0 V and its wake are judged by the wake and march benches.
.ic v(iso)=0 v(vddp)={vdd} v(xpc.retn)={vdd} v(xpc.entry1)=0 v(xpc.entry1n)={vdd} v(xpc.entry2)=0 v(xpc.entry2n)={vdd} v(xpc.entry3)=0 v(xpc.setn)={vdd}
.ic v(xpc.nogood)=0 v(xpc.wake1)={vdd} v(xpc.wake1n)=0 v(xpc.wake2)={vdd} v(xpc.wake2n)=0 v(xpc.wake3)={vdd} v(xpc.resetn)=0
.ic v(xpc.state)=0 v(xpc.staten)={vdd} v(xpc.sleepn)={vdd} v(xpc.sleep)=0

.save v(vdd) v(rwle_s) v(rwl10) v(qa) v(qb) v(len) v(ret) v(xa.rbl) v(xa.xrd_pcg)

.control
tran 10p 40n 0 100p
* waveforms of the 1-read for the datasheet
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt v(rwl10) v(xa.rbl) v(qa)
* half the supply, the 50% level of every timing measure
let vsup = v(vdd)[0]
let vhalf = 0.5*vsup
* the 0-read: Q of xb below 10% of vdd through both reads
meas tran q0_max max v(qb) from=1n to=40n
* the 1-read of xa
let t_wl_q = -1
meas tran t_wl_q trig v(rwl10) val=$&vhalf rise=1 targ v(qa) val=$&vhalf rise=1
* interlock: local LEN falling to the local precharge gate falling, at the first rising edge
let len_lead = -1e3
meas tran len_lead trig v(len) val=$&vhalf fall=1 td=15n targ v(xa.xrd_pcg) val=$&vhalf fall=1 td=15n
if t_wl_q > 0 and q0_max < 0.1*vsup
  let t_wl_q_ns = t_wl_q*1e9
  echo t_wl_q_ns = $&t_wl_q_ns
end
* the sequencer's read enable to Q: the IP's clock-to-Q less the clock gate and the sequencer
let t_en_q = -1
meas tran t_en_q trig v(rwle_s) val=$&vhalf rise=1 targ v(qa) val=$&vhalf rise=1
if t_en_q > 0 and q0_max < 0.1*vsup
  let t_en_q_ns = t_en_q*1e9
  echo t_en_q_ns = $&t_en_q_ns
end
if len_lead > -1e3
  let len_lead_ns = len_lead*1e9
  echo len_lead_ns = $&len_lead_ns
end
let q0_max_mv = q0_max*1e3
echo q0_max_mv = $&q0_max_mv
.endc
.end
