* Blarik model: read bitline of the drawn column
* Column 0 with row 10 holding 1 and every other row 0, as in read_access. The model bench puts the
* run's header, the extracted column, the kit's cells and model_column_nodes.spice (the cells' start
* states and the saved device currents, named from the netlist) after the title line.
* Runs, all on the same draws:
*   dc     RWL10 high, RBL forced from vdd to 0: read stack, keeper and unselected stacks; then finer
*          steps around the sense's trip point
*   ac     RBL capacitance at 17 forced levels, printed as c_rbl_point = V C
*   ramp   RBL held at vdd while RWL10 rises, then forced down in 0.25 to 8 ns: wordline and sense delays
*   read   RBL free: the transistor read, RWL10 rising to Q rising

vvdd vdd 0 {vdd}

* stimulus at the buffer inputs, set by each run
vpre pre_s 0 pwl(0 0 1 0)
vlen len_s 0 pwl(0 0 1 0)
vrw  rw_s  0 pwl(0 0 1 0)
vlo  lo_s  0 0
vhi  hi_s  0 {vdd}

* input buffers
xbpre pre_n   pre_s vdd 0 sg13g2_buf_1
xblen len     len_s vdd 0 sg13g2_buf_1
xbrw  rwl10   rw_s  vdd 0 sg13g2_buf_1
xbrof rwl_off lo_s  vdd 0 sg13g2_buf_1
xbwof wwl_off lo_s  vdd 0 sg13g2_buf_1
xbhf  hflt    lo_s  vdd 0 sg13g2_buf_1
xbret ret     lo_s  vdd 0 sg13g2_buf_1
xbd   d       lo_s  vdd 0 sg13g2_buf_1
xbwen wen     lo_s  vdd 0 sg13g2_buf_1
xbclr clr     lo_s  vdd 0 sg13g2_buf_1
xbiso iso     lo_s  vdd 0 sg13g2_buf_1
* cell supply of rows 1..15, whose headers sit in the other columns
xbvdc vddc    hi_s  vdd 0 sg13g2_buf_1
* row wire of the read wordline
xcr10 rwl10 0 cparasitic c=10f

* the column
xc wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off
+ wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off
+ rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off rwl_off
+ rwl_off rwl_off rwl10 rwl_off rwl_off rwl_off rwl_off rwl_off
+ vddc0 vddc vddc vddc vddc vddc vddc vddc
+ vddc vddc vddc vddc vddc vddc vddc vddc
+ hflt vddc0 d wen clr iso pre_n len ret q vdd vdd 0 column

* Q load: a kit buffer input and 3 fF of wire
xq q_o q vdd 0 sg13g2_buf_1
xcq q 0 cparasitic c=3f

* RBL forcing source, through 1 ohm while forced and 1e15 ohm while free
vf f 0 dc {vdd} ac 1 pwl(0 {vdd} 1 {vdd})
rf f xc.rbl 1

* plain Newton from zero sends the PSP models to NaN on some mismatch draws: go to gmin stepping
.option noopiter klu

.control
set filetype=ascii
let vd = @vvdd[dc]
let dv = vd/80
let va = 0
let vz = 0
let hv = vd/2
let k = 0
let vb = 0
let cb = 0
let tend = 0
let tr1 = 0
let tr2 = 0

* DC: precharge off, latch open, RWL10 high; RBL forced from vdd to 0
echo model_column: dc sweep of RBL
alter vpre pwl = [ 0 $&vd 1 $&vd ]
alter vlen pwl = [ 0 $&vd 1 $&vd ]
alter vrw pwl = [ 0 $&vd 1 $&vd ]
dc vf $&vd 0 -$&dv
write model_column_dc.raw
destroy all

* the sense's trip point, from 0.75 vdd down to 0.3 vdd in vdd/1000 steps
let va = 0.75*vd
let vz = 0.3*vd
let dv = vd/1000
dc vf $&va $&vz -$&dv
write model_column_trip.raw
destroy all

* AC: capacitance of RBL at 17 levels, from the forcing source's reactive current at 10 MHz
echo model_column: RBL capacitance
let k = 0
while k le 16
  let vb = vd*(1 - k/16)
  alter vf dc = $&vb
  ac lin 1 10meg 10meg
  let cb = -imag(i(vf))/(2*pi*1e7)
  echo c_rbl_point = $&vb $&cb
  destroy all
  let k = k + 1
end

alter vf dc = $&vd

* ramps: precharge until 1 ns, RWL10 up at 2 ns, RBL held at vdd until 4.5 ns, then down to 0
alter vpre pwl = [ 0 0 1e-9 0 1.15e-9 $&vd ]
alter vlen pwl = [ 0 0 1e-9 0 1.15e-9 $&vd ]
alter vrw pwl = [ 0 0 2e-9 0 2.15e-9 $&vd ]
foreach ramp 0.25 0.5 1 2 4 8
  echo model_column: RBL ramp of $ramp ns
  let tr1 = 4.5e-9
  let tr2 = 4.5e-9 + $ramp*1e-9
  let tend = tr2 + 4e-9
  alter vf pwl = [ 0 $&vd $&tr1 $&vd $&tr2 0 ]
  tran 5p $&tend 0 50p
  write model_column_ramp_{$ramp}.raw
  destroy all
end

* read: RBL free
echo model_column: transistor read
alter rf = 1e15
tran 5p 16n 0 50p
write model_column_read.raw
destroy all
.endc
.end
