* Blarik pwrctl: entry, wake, switch drop and retention currents

* supplies: access level, retention at vret from 140 ns to 340 ns
VDD vdd 0 pwl(0 {vdd} 130n {vdd} 140n {vret} 340n {vret} 350n {vdd})

* RET from the pin driver on VDD: a 5 ns pulse, shorter than the entry delay at every corner,
* then retention from 32 ns to 360 ns; the high level follows VDD
VRET ret_s 0 pwl(0 0 1n 0 1.15n {vdd} 6n {vdd} 6.15n 0 32n 0 32.15n {vdd} 130n {vdd} 140n {vret} 340n {vret} 350n {vdd} 360n {vdd} 360.15n 0)
xbr ret ret_s vdd 0 sg13g2_buf_1

* controller under test
xdut ret iso vddp vdd 0 pwrctl
xciso iso 0 cparasitic c=200f

* drain VDDP from 150 ns to 200 ns, as a long hold would, so that the wake starts from 0 V
VBLEED bleed 0 pwl(0 0 150n 0 150.15n {vdd} 200n {vdd} 200.15n 0)
XBLEED vddp bleed 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

* a second controller for the currents, in retention at vret from the start with VDDP held at 0 V
* The source on VDDP carries the switch current at its worst and the one on VDD the controller
* current plus that. The first controller's decoupling would add its own charge to either
* while its VDDP decays. Its supply stays at vret: after a fall from the access level the entry
* delay's nodes follow VDD down through their long PMOS for microseconds at ss -20 C.
VHOLD vdd_src 0 {vret}
VRETH reth_s 0 {vret}
xbh reth reth_s vdd_src 0 sg13g2_buf_1
VHVDD vdd_src vdd_hold 0
VHVDDP vddp_hold 0 0
xhold reth isoh vddp_hold vdd_hold 0 pwrctl
xcisoh isoh 0 cparasitic c=200f

* row write inputs through the sequencer's output buffers on VDDP
* the word 0xFFFF from 8 ns (clock high), WWLEN and WEN from 18 ns for T/2 (clock low)
VWIN win 0 pwl(0 0 18n 0 18.15n {vdd} 28n {vdd} 28.15n 0)
xbw wwlen win vddp 0 sg13g2_buf_1
VEIN ein 0 pwl(0 0 18n 0 18.15n {vdd} 28n {vdd} 28.15n 0)
xbe wen ein_a vddp 0 sg13g2_buf_4
xde ein_d ein vddp 0 sg13g2_dlygate4sd3_1
xae ein_a ein ein_d vddp 0 sg13g2_and2_1
VD0 d0in 0 pwl(0 0 8n 0 8.15n {vdd} 30n {vdd} 30.15n 0)
xbd0 d0 d0in vddp 0 sg13g2_buf_1
VDL dlin 0 pwl(0 0 8n 0 8.15n {vdd} 30n {vdd} 30.15n 0)
xbdl dl dlin vddp 0 sg13g2_buf_4

* write assist and its wire loads
xw wwlen iso wp flt clr vddp 0 wassist
xcwp wp 0 cparasitic c=25f
xcfl flt 0 cparasitic c=25f
xccl clr 0 cparasitic c=30f

* row gate NAND3(WP, sel, sel) and wordline driver
XGWp1 wpn wp vddp vddp sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWp2 wpn vddp vddp vddp sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWp3 wpn vddp vddp vddp sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWn1 wpn wp gw1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGWn2 gw1 vddp gw2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGWn3 gw2 vddp 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XDWp wwl wpn vddp vddp sg13_lv_pmos w=1.0u l=0.13u ng=1
XDWn wwl wpn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcww wwl 0 cparasitic c=10f

* row gate NAND3(FLT, sel, sel) and header driver
XGFp1 fln flt vddp vddp sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFp2 fln vddp vddp vddp sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFp3 fln vddp vddp vddp sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFn1 fln flt gf1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGFn2 gf1 vddp gf2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGFn3 gf2 vddp 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XDFp hflt fln vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XDFn hflt fln 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xchf hflt 0 cparasitic c=5f

* the row's clamps
XKW wwl iso 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XKF hflt iso 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1

* header and cell supply wire
xh hflt vddc vdd hdr
xcvc vddc 0 cparasitic c=20f

* the row's 16 cells, read ports idle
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

* write drivers
xd0 d0 wen clr iso wbl0 wblb0 vddp 0 wdrv
xd1 dl wen clr iso wbl1 wblb1 vddp 0 wdrv
xd2 dl wen clr iso wbl2 wblb2 vddp 0 wdrv
xd3 dl wen clr iso wbl3 wblb3 vddp 0 wdrv
xd4 dl wen clr iso wbl4 wblb4 vddp 0 wdrv
xd5 dl wen clr iso wbl5 wblb5 vddp 0 wdrv
xd6 dl wen clr iso wbl6 wblb6 vddp 0 wdrv
xd7 dl wen clr iso wbl7 wblb7 vddp 0 wdrv
xd8 dl wen clr iso wbl8 wblb8 vddp 0 wdrv
xd9 dl wen clr iso wbl9 wblb9 vddp 0 wdrv
xd10 dl wen clr iso wbl10 wblb10 vddp 0 wdrv
xd11 dl wen clr iso wbl11 wblb11 vddp 0 wdrv
xd12 dl wen clr iso wbl12 wblb12 vddp 0 wdrv
xd13 dl wen clr iso wbl13 wblb13 vddp 0 wdrv
xd14 dl wen clr iso wbl14 wblb14 vddp 0 wdrv
xd15 dl wen clr iso wbl15 wblb15 vddp 0 wdrv

* bitline loads: the other 15 cells' access junctions and the wire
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

* start word 0x0000, the assist at rest
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(vddc)={vdd} v(xw.pb)={vdd} v(xw.done)=0

* plain Newton misses the operating point of the write drivers' logic
.option noopiter
.save v(vdd) v(ret) v(iso) v(vddp) v(xdut.sleep) i(VHVDD) i(VHVDDP)

.control
let tstop = 400n
let done = 0
let vd = 0
let hv = 0
let v90 = 0
let t_ret_up = -1
let t_iso_up = -1
let t_sleep_up = -1
let t_ret_down = -1
let t_iso_down = -1
let t_good = -1
let vddp_wake = -1
let drop_max = -1
let iso_short = -1
let sleep_short = -1
let i_vdd_hold = 1
let i_vddp_hold = 1
let i_vdd_early = 1
let i_vddp_early = 1

* step at most 50 ps: at 0.5 ns the drop read 15% low at ff 85 C, and one step across the ISO
* edge left the assist's pulse latch set in the solution
tran 0.05n 400n 0 0.05n
let tlast = time[length(time) - 1]
let done = tlast ge (tstop - 0.1n)
echo "# transient ended at $&tlast s"

echo "# measuring entry, row write, retention currents and wake"

* levels of the access supply
let vd = v(vdd)[0]
let hv = vd/2
let v90 = 0.9*vd

* entry: RET up at 32 ns, then ISO, then the switch gate
meas tran t_ret_up when v(ret)=$&hv rise=1 td=20n
meas tran t_iso_up when v(iso)=$&hv rise=1 td=20n
meas tran t_sleep_up when v(xdut.sleep)=$&hv rise=1 td=20n

* short RET pulse: ISO and the switch gate must stay low
meas tran iso_short max v(iso) from=0 to=30n
meas tran sleep_short max v(xdut.sleep) from=0 to=30n

* row write: largest drop of VDDP below VDD
let drop = v(vdd) - v(vddp)
meas tran drop_max max drop from=7n to=31n

* retention at vret: two windows, the later one is reported
meas tran i_vdd_early avg i(VHVDD) from=210n to=250n
meas tran i_vddp_early avg i(VHVDDP) from=210n to=250n
meas tran i_vdd_hold avg i(VHVDD) from=295n to=335n
meas tran i_vddp_hold avg i(VHVDDP) from=295n to=335n

* wake: RET down at 360 ns, VDDP good, ISO down
meas tran t_ret_down when v(ret)=$&hv fall=1 td=355n
meas tran t_good when v(vddp)=$&v90 rise=1 td=355n
meas tran t_iso_down when v(iso)=$&hv fall=1 td=355n
if t_iso_down gt 0
  meas tran vddp_wake find v(vddp) at=$&t_iso_down
end

if done
  if (t_ret_up gt 0) and (t_iso_up gt 0)
    let iso_delay_ns = (t_iso_up - t_ret_up)*1e9
    echo iso_delay_ns = $&iso_delay_ns
  end
  if (t_iso_up gt 0) and (t_sleep_up gt 0)
    let sleep_lead_ns = (t_sleep_up - t_iso_up)*1e9
    echo sleep_lead_ns = $&sleep_lead_ns
  end
  if (t_ret_down gt 0) and (t_iso_down gt 0)
    let wake_iso_ns = (t_iso_down - t_ret_down)*1e9
    echo wake_iso_ns = $&wake_iso_ns
  end
  if vddp_wake gt 0
    let vddp_at_wake_pct = 100*vddp_wake/vd
    echo vddp_at_wake_pct = $&vddp_at_wake_pct
  end
  if (t_good gt 0) and (t_iso_down gt 0)
    let iso_after_good_ns = (t_iso_down - t_good)*1e9
    echo iso_after_good_ns = $&iso_after_good_ns
  end
  if drop_max gt -1
    let vddp_drop_pct = 100*drop_max/vd
    echo vddp_drop_pct = $&vddp_drop_pct
  end
  if iso_short gt -1
    let short_ret_iso_mv = 1000*iso_short
    echo short_ret_iso_mv = $&short_ret_iso_mv
  end
  if sleep_short gt -1
    let short_ret_sleep_mv = 1000*sleep_short
    echo short_ret_sleep_mv = $&short_ret_sleep_mv
  end
  if (i_vdd_hold lt 1) and (i_vddp_hold lt 1) and (i_vdd_early lt 1) and (i_vddp_early lt 1)
    let i_switch_off_na = 1e9*i_vddp_hold
    let i_aon_na = 1e9*(i_vdd_hold - i_vddp_hold)
    let i_switch_early_na = 1e9*i_vddp_early
    let i_aon_early_na = 1e9*(i_vdd_early - i_vddp_early)
    echo "# currents 210 to 250 ns: switch $&i_switch_early_na nA, controller $&i_aon_early_na nA"
    if abs(i_switch_off_na - i_switch_early_na) le (0.1*abs(i_switch_off_na) + 1e-3)
      echo i_switch_off_na = $&i_switch_off_na
    end
    if abs(i_aon_na - i_aon_early_na) le (0.1*abs(i_aon_na) + 1e-3)
      echo i_aon_na = $&i_aon_na
    end
  end
end
.endc
.end
