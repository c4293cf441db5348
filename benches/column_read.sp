* Blarik column_read: read wordline rise to Q on the column alone
* The column is column 0 of the array: its header drives VDDC0, a kit buffer the other rows'
* supply. Row 10 holds 1, every other row 0.
*   0 ns     PRE_N and LEN low: RBL precharged, the latch holds Q low
*   10 ns    PRE_N and LEN rise; RWL10 rises 1 ns later, as it does behind the row decoder;
*            RBL falls against the keeper, Q rises
*   19.7 ns  PRE_N falls, LEN and RWL10 fall at 20 ns: precharge
*   30 ns    PRE_N and LEN rise, RWL3 at 31 ns: row 3 holds 0, so RBL stays high and Q must fall to 0
* t_wl_q_ns = RWL10 rising through 50% to Q rising through 50%, printed only when the 0 read
* that follows leaves Q below 10% of vdd. Every input comes through a kit buffer on VDD with
* 150 ps edges at its input; the read wordlines carry 10 fF of row wire, Q a buffer input and 3 fF.

* the kit's standard cells: signoff drops this line and supplies sg13g2_buf_1 itself
.include sg13g2_stdcell.spice

.param tr=150p
vvdd vdd 0 {vdd}

* ---- stimulus at the buffer inputs ----
vpre  pre_s  0 pwl(0 0 10n 0 '10n+tr' {vdd} 19.7n {vdd} '19.7n+tr' 0 30n 0 '30n+tr' {vdd})
vlen  len_s  0 pwl(0 0 10n 0 '10n+tr' {vdd} 20n {vdd} '20n+tr' 0 30n 0 '30n+tr' {vdd})
vrw10 rw10_s 0 pwl(0 0 11n 0 '11n+tr' {vdd} 20n {vdd} '20n+tr' 0)
vrw3  rw3_s  0 pwl(0 0 31n 0 '31n+tr' {vdd})
vlo   lo_s   0 0
vhi   hi_s   0 {vdd}

* ---- input buffers ----
xbpre pre_n  pre_s  vdd 0 sg13g2_buf_1
xblen len    len_s  vdd 0 sg13g2_buf_1
xbr10 rwl10  rw10_s vdd 0 sg13g2_buf_1
xbr3  rwl3   rw3_s  vdd 0 sg13g2_buf_1
xbrof rwl_off lo_s  vdd 0 sg13g2_buf_1
xbwof wwl_off lo_s  vdd 0 sg13g2_buf_1
xbhf  hflt   lo_s   vdd 0 sg13g2_buf_1
xbret ret    lo_s   vdd 0 sg13g2_buf_1
xbd   d      lo_s   vdd 0 sg13g2_buf_1
xbwen wen    lo_s   vdd 0 sg13g2_buf_1
xbclr clr    lo_s   vdd 0 sg13g2_buf_1
xbiso iso    lo_s   vdd 0 sg13g2_buf_1
* cell supply of rows 1..15, whose headers sit in the other columns of the array
xbvdc vddc   hi_s   vdd 0 sg13g2_buf_1
xcr10 rwl10 0 cparasitic c=10f
xcr3  rwl3  0 cparasitic c=10f

* ---- the column ----
xc wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off
+ wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off
+ rwl_off rwl_off rwl_off rwl3 rwl_off rwl_off rwl_off rwl_off
+ rwl_off rwl_off rwl10 rwl_off rwl_off rwl_off rwl_off rwl_off
+ vddc0 vddc vddc vddc vddc vddc vddc vddc
+ vddc vddc vddc vddc vddc vddc vddc vddc
+ hflt vddc0 d wen clr iso pre_n len ret q vdd vdd 0 column

* ---- Q load ----
xq q_o q vdd 0 sg13g2_buf_1
xcq q 0 cparasitic c=3f

* ---- start state: row 10 holds 1, the others 0; Q low ----
.ic v(xc.xb0.q)=0 v(xc.xb0.qb)={vdd} v(xc.xb1.q)=0 v(xc.xb1.qb)={vdd} v(xc.xb2.q)=0 v(xc.xb2.qb)={vdd}
.ic v(xc.xb3.q)=0 v(xc.xb3.qb)={vdd} v(xc.xb4.q)=0 v(xc.xb4.qb)={vdd} v(xc.xb5.q)=0 v(xc.xb5.qb)={vdd}
.ic v(xc.xb6.q)=0 v(xc.xb6.qb)={vdd} v(xc.xb7.q)=0 v(xc.xb7.qb)={vdd} v(xc.xb8.q)=0 v(xc.xb8.qb)={vdd}
.ic v(xc.xb9.q)=0 v(xc.xb9.qb)={vdd} v(xc.xb10.q)={vdd} v(xc.xb10.qb)=0 v(xc.xb11.q)=0 v(xc.xb11.qb)={vdd}
.ic v(xc.xb12.q)=0 v(xc.xb12.qb)={vdd} v(xc.xb13.q)=0 v(xc.xb13.qb)={vdd} v(xc.xb14.q)=0 v(xc.xb14.qb)={vdd}
.ic v(xc.xb15.q)=0 v(xc.xb15.qb)={vdd} v(xc.xrd.qb)={vdd} v(q)=0

.save v(vdd) v(rwl10) v(rwl3) v(q)

.control
tran 10p 40n 0 100p
let vsup = v(vdd)[0]
let vhalf = 0.5*vsup
* the 1 read of row 10
let t_wl_q = -1
meas tran t_wl_q trig v(rwl10) val=$&vhalf rise=1 targ v(q) val=$&vhalf rise=1
* the 0 read of row 3: Q near the end of its evaluation phase
meas tran q_read0 find v(q) at=39n
let q_read0_mv = q_read0*1e3
echo q_read0_mv = $&q_read0_mv
if t_wl_q > 0 and q_read0 < 0.1*vsup
  let t_wl_q_ns = t_wl_q*1e9
  echo t_wl_q_ns = $&t_wl_q_ns
end
.endc
.end
