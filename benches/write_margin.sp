* Blarik write margin

* Plain Newton from a zero start drives the PSP models to NaN here: go straight to gmin stepping.
.option noopiter klu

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
* below it, and one that failed to fail above it. The first step comes from the collapse time,
* as the margin grows about as 1/t_collapse_ns: a poor guess costs runs, never resolution.
let k = 32
if t_collapse_ns gt 0
  let k = floor(13.4 + 6.88/t_collapse_ns) + 1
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
