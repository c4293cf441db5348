* Blarik write margin: one judged cell written through the real row write path
*
* The row: the judged cell xc0 and 15 load cells xc1..xc15 (each its own instance, so each draws
* its own mismatch), one header on the row's cell supply VDDC, one write driver per column, the
* write assist driving CLR, FLT and WP, and the row decoder's row gates and drivers for this row:
* WWL = WP.sel through a NAND3 and the word line driver inverter (NMOS 0.5u, PMOS 1.0u) on its
* own supply VWL = vdd - drop; HFLT = FLT.sel through a NAND3 and the header driver (NMOS 0.3u,
* PMOS 0.6u) on VDD. The other 15 cells of each column and the bitline wire are about 10 fF a
* bitline; WP and FLT also drive the other 15 row gates and about 40 um of wire (25 fF each);
* CLR drives the 16 drivers and about 30 fF of wire.
* Inputs come through kit buffers from 150 ps edges; WWLEN is high for T/2 = 10 ns.
*
* Patterns, each from the start word set by .ic (0x0000: Q low in every cell):
*   T1: 0x0000 -> 0x0001              one-flip, the judged cell 0 -> 1, 15 cells keep 0
*   T2: 0x0000 -> 0xFFFF -> 0xFFFE    all-flip, then one-flip of the other polarity (1 -> 0,
*                                     15 cells keep 1), two write cycles 20 ns apart
* A write is done when, 1.2 ns after the row's WWL has fallen to 50%, the judged cell holds the
* new value within 10% of the rails (Q and QB) and every load cell holds what it should (Q on the
* right side of vdd/2); in T2 the first word is checked the same way at 20.5 ns.
* The drop of VWL below vdd is bisected by alter on VWL between transient runs, without reset,
* so the sample's mismatch draw stays (DR-8): 6 steps of T2 on [0, vdd - 0.35 V], then T1 at
* the largest passing drop, and 6 steps of T1 below it only where T1 fails there. The result is
* the smallest of the patterns' largest passing drops (DR-2), to about 7 mV. A T2 run whose
* first word failed stops at 20.5 ns (a stop condition) instead of writing the second word;
* ngspice warns that the matching time breakpoint lies before the end of the previous run and
* drops it, but the stop condition itself acts ('condition met' in the log).
*
* Figures (the first run, T2 at drop 0, times at 50% of vdd unless said):
*   wm_mv            smallest largest passing drop over the patterns, mV
*   tf_ns            FLT width;  tw_ns  WP width;  tc_ns  CLR width
*   wwl_end_ns       WWLEN rise to the row's WWL fall (the write's end against T/2, DR-1)
*   t_collapse_ns    collapse time: from the later of HFLT and WWL rising to the moment the old
*                    high node of the judged cell and of load cell 1 is below 10% of vdd, i.e.
*                    VDDC has fallen to the level where the cells no longer hold their data
*   clr_cover_ns     CLR fall minus the end of the collapse (positive: CLR covers it)
*   restore_lead_ns  WWL fall to 50% minus VDDC back to 90% of vdd, worse of the two writes
*                    (positive: VDDC first; the ordering asks for >= 1)
*   flt_rest_mv      highest level of the row's HFLT and WWL between writes (before the first,
*                    from 1 ns after each WWL fall to the next write or the end), mV
* A figure whose measures failed is not printed.
* Each run's operating point goes straight to gmin stepping: plain Newton from a zero guess does
* not converge on the write drivers' logic and costs 100 iterations a run before it gives up.
.option noopiter
* supplies
VDD vdd 0 {vdd}
VWL vwl 0 pwl(0 {vdd} 1 {vdd})
* inputs: sources with 150 ps edges into kit buffers (the sequencer's output buffers)
VWIN win 0 pwl(0 0 1n 0 1.15n {vdd} 11n {vdd} 11.15n 0 21n 0 21.15n {vdd} 31n {vdd} 31.15n 0)
xbw wwlen win vdd 0 sg13g2_buf_1
VRIN rin 0 0
xbr ret rin vdd 0 sg13g2_buf_1
VEIN ein 0 pwl(0 0 0.3n 0 0.45n {vdd})
xbe wen ein vdd 0 sg13g2_buf_4
VD0 d0in 0 pwl(0 0 0.3n 0 0.45n {vdd} 11n {vdd} 11.15n 0)
xbd0 d0 d0in vdd 0 sg13g2_buf_1
VDL dlin 0 pwl(0 0 0.3n 0 0.45n {vdd})
xbdl dl dlin vdd 0 sg13g2_buf_4
* the write assist and its loads
xw wwlen ret wp flt clr vdd 0 wassist
xcwp wp 0 cparasitic c=25f
xcfl flt 0 cparasitic c=25f
xccl clr 0 cparasitic c=30f
* row gate NAND3(WP, sel, sel) on VDD and word line driver on VWL (the row decoder's devices)
XGWp1 wpn wp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWp2 wpn vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWp3 wpn vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGWn1 wpn wp gw1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGWn2 gw1 vdd gw2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGWn3 gw2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XDWp wwl wpn vwl vwl sg13_lv_pmos w=1.0u l=0.13u ng=1
XDWn wwl wpn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcww wwl 0 cparasitic c=10f
* row gate NAND3(FLT, sel, sel) and header driver (the row decoder's devices), both on VDD
XGFp1 fln flt vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFp2 fln vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFp3 fln vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XGFn1 fln flt gf1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGFn2 gf1 vdd gf2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XGFn3 gf2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XDFp hflt fln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XDFn hflt fln 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xchf hflt 0 cparasitic c=5f
* the row's header and cell supply wire
xh hflt vddc vdd hdr
xcvc vddc 0 cparasitic c=20f
* the row: judged cell xc0 in column 0, load cells in columns 1..15; read ports idle (RWL low,
* RBL held at VDD by its keeper)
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
* one write driver per column
xd0 d0 wen clr ret wbl0 wblb0 vdd 0 wdrv
xd1 dl wen clr ret wbl1 wblb1 vdd 0 wdrv
xd2 dl wen clr ret wbl2 wblb2 vdd 0 wdrv
xd3 dl wen clr ret wbl3 wblb3 vdd 0 wdrv
xd4 dl wen clr ret wbl4 wblb4 vdd 0 wdrv
xd5 dl wen clr ret wbl5 wblb5 vdd 0 wdrv
xd6 dl wen clr ret wbl6 wblb6 vdd 0 wdrv
xd7 dl wen clr ret wbl7 wblb7 vdd 0 wdrv
xd8 dl wen clr ret wbl8 wblb8 vdd 0 wdrv
xd9 dl wen clr ret wbl9 wblb9 vdd 0 wdrv
xd10 dl wen clr ret wbl10 wblb10 vdd 0 wdrv
xd11 dl wen clr ret wbl11 wblb11 vdd 0 wdrv
xd12 dl wen clr ret wbl12 wblb12 vdd 0 wdrv
xd13 dl wen clr ret wbl13 wblb13 vdd 0 wdrv
xd14 dl wen clr ret wbl14 wblb14 vdd 0 wdrv
xd15 dl wen clr ret wbl15 wblb15 vdd 0 wdrv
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
.save v(wwlen) v(wp) v(flt) v(clr) v(wwl) v(hflt) v(vddc) v(xc0.qb) v(xc1.qb) v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
.control
* every vector that the script keeps is made here, before the first run, so that it lives in
* the constant plot and outlasts each run's plot
let vd = @vdd[dc]
let hv = vd/2
let v90 = 0.9*vd
let v10 = 0.1*vd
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
let lo = 0
let hi = 0
let phase = 0
let k = 0
let drop = 0
let vw = 0
let bad = 0
let typ = 0
let tstop1 = 0
let tstop2 = 0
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
let tstop1 = 14n
let tstop2 = 34n
* ---- first run: T2 at drop 0, for the timing figures
alter vwl pwl = [ 0 $&vd 1 $&vd ]
tran 0.2n 36n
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
if (t_hr1 gt 0) and (t_wlr1 gt 0) and (t_q0c gt 0) and (t_q1c gt 0)
  let tstart = (t_hr1 gt t_wlr1)*t_hr1 + (t_hr1 le t_wlr1)*t_wlr1
  let tcol = (t_q0c gt t_q1c)*t_q0c + (t_q0c le t_q1c)*t_q1c
  let t_collapse_ns = (tcol - tstart)*1e9
  if t_cf1 gt 0
    let clr_cover_ns = (t_cf1 - tcol)*1e9
    let ok_cc = 1
  end
end
if (t_wlf1 gt 0) and (t_vr1 gt 0) and (t_wlf2 gt 0) and (t_vr2 gt 0)
  let rl1 = (t_wlf1 - t_vr1)*1e9
  let rl2 = (t_wlf2 - t_vr2)*1e9
  let restore_lead_ns = (rl1 lt rl2)*rl1 + (rl1 ge rl2)*rl2
  let ok_rl = 1
end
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
if t_wlf1 gt 0
  let tstop1 = t_wlf1 + 1.2n
end
if t_wlf2 gt 0
  let tstop2 = t_wlf2 + 1.2n
end
destroy $curplot
* ---- bisection: phase 1 T2 on [0, hi], phase 2 T1 at its result, phase 3 T1 below that
let lo = 0
let hi = vd - 0.35
let phase = 1
let k = 0
while phase lt 4
  let typ = 2
  if phase gt 1
    let typ = 1
  end
  let drop = (lo + hi)/2
  if phase eq 2
    let drop = lo
  end
  let vw = vd - drop
  alter vwl pwl = [ 0 $&vw 1 $&vw ]
  let bad = 0
  if typ eq 1
    alter vdl pwl = [ 0 0 1 0 ]
    alter vd0 pwl = [ 0 0 0.3n 0 0.45n $&vd ]
    tran 0.2n $&tstop1
    let n = length(time) - 1
    let bad = bad + (v(xc0.q)[n] lt v90) + (v(xc0.qb)[n] gt v10)
    let bad = bad + ((v(xc1.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc2.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc3.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc4.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc5.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc6.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc7.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc8.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc9.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc10.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc11.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc12.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc13.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc14.q)[n] gt hv) ne 0)
    let bad = bad + ((v(xc15.q)[n] gt hv) ne 0)
  else
    alter vdl pwl = [ 0 0 0.3n 0 0.45n $&vd ]
    alter vd0 pwl = [ 0 0 0.3n 0 0.45n $&vd 11n $&vd 11.15n 0 ]
    stop when time > 20.5n
    tran 0.2n $&tstop2
    let n = length(time) - 1
    let bad = bad + (v(xc0.q)[n] lt v90) + (v(xc0.qb)[n] gt v10)
    let bad = bad + ((v(xc1.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc2.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc3.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc4.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc5.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc6.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc7.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc8.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc9.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc10.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc11.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc12.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc13.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc14.q)[n] gt hv) ne 1)
    let bad = bad + ((v(xc15.q)[n] gt hv) ne 1)
    delete all
    if bad eq 0
      resume
      let n = length(time) - 1
      let bad = bad + (v(xc0.q)[n] gt v10) + (v(xc0.qb)[n] lt v90)
      let bad = bad + ((v(xc1.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc2.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc3.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc4.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc5.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc6.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc7.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc8.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc9.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc10.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc11.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc12.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc13.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc14.q)[n] gt hv) ne 1)
      let bad = bad + ((v(xc15.q)[n] gt hv) ne 1)
    end
  end
  echo step: phase $&phase drop $&drop failing $&bad
  destroy $curplot
  if phase eq 2
    let phase = 4
    if bad gt 0
      let hi = lo
      let lo = 0
      let k = 0
      let phase = 3
    end
  else
    if bad eq 0
      let lo = drop
    else
      let hi = drop
    end
    let k = k + 1
    if k ge 6
      let phase = phase + 1
    end
  end
end
let wm_mv = 1000*lo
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
