* Blarik model: write margin of a row of sixteen judged cells
* One row as in write_margin: write assist, header, a write driver and bitline pair a column, at 0.8 V.
* Every cell is judged and has its own copy of the write wordline gate and driver, on its own supply
* vwlK, so that each cell's margin is bisected on its own (model_write_cells.spice, written by the
* model bench). All sixteen cells flip in each write: 0x0000 to 0xFFFF, then 0xFFFF to 0x0000.
* A cell passes when its nodes are within 10% of the rails 1.2 ns after its wordline falls; each
* bisection takes 6 steps of (0.8 V - 0.35 V)/64 from a pass at drop 0 and a fail at step 64.
* Prints wm_cell = POLARITY CELL STEP for each cell and polarity, and the step in volts.

.param vw=0.8
vvdd vdd 0 {vw}

* inputs through the sequencer's output buffers, 150 ps edges; WEN one delay gate late
vwin win 0 pwl(0 0 1n 0 1.15n {vw} 11n {vw} 11.15n 0)
xbw wwlen win vdd 0 sg13g2_buf_1
viin iin 0 0
xbi iso iin vdd 0 sg13g2_buf_1
xbe wen ein_a vdd 0 sg13g2_buf_4
xde ein_d win vdd 0 sg13g2_dlygate4sd3_1
xae ein_a win ein_d vdd 0 sg13g2_and2_1
vdin din 0 0
xbd d din vdd 0 sg13g2_buf_4

* write assist and its loads: 40 um of wire on WP and FLT, 16 drivers and 30 fF of wire on CLR
xw wwlen iso wp flt clr vdd 0 wassist
xcwp wp 0 cparasitic c=10f
xcfl flt 0 cparasitic c=25f
xccl clr 0 cparasitic c=30f

* header gate and driver at the row decoder's sizes
xgfp1 fln flt vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xgfp2 fln vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xgfp3 fln vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xgfn1 fln flt gf1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xgfn2 gf1 vdd gf2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xgfn3 gf2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xdfp hflt fln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdfn hflt fln 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xchf hflt 0 cparasitic c=5f

* header and cell supply wire
xh hflt vddc vdd hdr
xcvc vddc 0 cparasitic c=20f

* start word, pulled through 1 mS at the operating point only
vstart start 0 0
vpull pull 0 pwl(0 1m 10p 0)

.option klu
.ic v(vddc)={vw} v(xw.pb)={vw} v(xw.done)=0

* First guess of every operating point (each bisection step solves one again): the rail each node rests at
* before WWLEN rises; the bench adds the cells' own nodes. Plain Newton then converges in about 130
* iterations, where gmin stepping from 0 V took about 300 (plain Newton from 0 V does not converge here).
.nodeset v(clr)=0 v(d)=0 v(ein_a)=0 v(ein_d)=0 v(fln)={vw} v(flt)=0 v(gf1)=0 v(gf2)=0 v(hflt)=0 v(iso)=0
+ v(wen)=0 v(wp)=0 v(wwlen)=0
.nodeset v(xae.net2)=0 v(xae.net4)={vw} v(xbd.net1)={vw} v(xbe.net1)={vw} v(xbi.net1)={vw} v(xbw.net1)={vw}
+ v(xde.net1)={vw} v(xde.net2)=0 v(xde.net3)={vw}
.nodeset v(xw.cb)={vw} v(xw.doneb)={vw} v(xw.fb)={vw} v(xw.isob)={vw} v(xw.n3)={vw} v(xw.n4)=0 v(xw.n5)={vw}
+ v(xw.n6)=0 v(xw.n7)=0 v(xw.n8)=0 v(xw.n9)=0 v(xw.n10)=0 v(xw.p)=0 v(xw.s1)=0 v(xw.s2)=0 v(xw.s3)=0
+ v(xw.s3r)=0 v(xw.tcb)={vw} v(xw.tfb)={vw} v(xw.twb)={vw} v(xw.wb)={vw} v(xw.x)={vw}

.control
let vd = @vvdd[dc]
let v90 = 0.9*vd
let v10 = 0.1*vd
let hv = vd/2
let grid = (vd - 0.35)/64
let lo = vector(16)*0
let hi = vector(16)*0 + 64
let mid = vector(16)*0
let t_wlf = -1
let tcheck = 14n
let vl = 0
let n = 0
let ok = 0
let x = 0
let step = 0
let new = 0

* time the write at drop 0
echo model_write: timing run
alter vstart dc = 0
alter vdin dc = $&vd
tran 0.2n 16n
meas tran t_wlf when v(wwl0)=$&hv fall=1
if t_wlf gt 0
  let tcheck = t_wlf + 1.2n
end
destroy all

foreach polarity 1 0
  let new = $polarity
  let x = (1 - new)*vd
  alter vstart dc = $&x
  let x = new*vd
  alter vdin dc = $&x
  let lo = vector(16)*0
  let hi = vector(16)*0 + 64
  let step = 0
  while step lt 6
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let mid[$c] = floor((lo[$c] + hi[$c])/2)
      let vl = vd - mid[$c]*grid
      alter vwl{$c} dc = $&vl
    end
    echo model_write: polarity $polarity step $&step
    tran 0.2n $&tcheck
    let n = length(time) - 1
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let ok = new*(v(xc{$c}.q)[n] gt v90)*(v(xc{$c}.qb)[n] lt v10)
      let ok = ok + (1 - new)*(v(xc{$c}.q)[n] lt v10)*(v(xc{$c}.qb)[n] gt v90)
      if ok gt 0
        let lo[$c] = mid[$c]
      else
        let hi[$c] = mid[$c]
      end
    end
    destroy all
    let step = step + 1
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let x = lo[$c]
    echo wm_cell = $polarity $c $&x
  end
end
echo wm_grid = $&grid
.endc
.end
