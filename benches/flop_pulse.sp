* flop_pulse: the narrowest clock pulse that the sequencer's flip-flop takes, the kit's sg13g2_dfrbpq_1
* Each flip-flop is clocked through a sg13g2_buf_4, as the sequencer's clock tree clocks its flops, from
* a source with 75 ps edges. F1 leaves reset holding 0 and must take a 1; F2 takes a 1 from a wide pulse
* first and must then take a 0. The high time of the pulse under test at the source is bisected over
* 0 to 2 ns in 14 halvings. A pulse is taken where both outputs are within 10 % of their new rail
* 2.5 ns after its rising edge (at this bench's slowest corner, ss -20 C, 0.8 V, a flip-flop takes
* about 0.6 ns; a narrower pulse leaves it deciding longer); the figure is the narrowest pulse taken.
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VDD vdd 0 {vdd}
Vsupref supref 0 {vdd}
Rsupref supref 0 1meg
* reset released at 1 ns; F2's D falls at 4 ns, after its wide pulse
VR rn_s 0 PWL(0 0 1n 0 1.15n {vdd})
XBR rn rn_s vdd 0 sg13g2_buf_1
VD2 d2_s 0 PWL(0 {vdd} 4n {vdd} 4.15n 0)
XBD2 d2 d2_s vdd 0 sg13g2_buf_1
* the pulse under test rises at 6 ns on both clocks; F2's clock has a 1 ns pulse at 2 ns before it
VC1 c1_s 0 PWL(0 0 6n 0 6.075n {vdd} 7n {vdd} 7.075n 0)
VC2 c2_s 0 PWL(0 0 2n 0 2.075n {vdd} 3.075n {vdd} 3.15n 0 6n 0 6.075n {vdd} 7n {vdd} 7.075n 0)
XBC1 c1 c1_s vdd 0 sg13g2_buf_4
XBC2 c2 c2_s vdd 0 sg13g2_buf_4
XF1 q1 c1 vdd rn vdd 0 sg13g2_dfrbpq_1
XF2 q2 c2 d2 rn vdd 0 sg13g2_dfrbpq_1
* each output loaded as a sequencer's flop output is, by a buf_1 and a few fF of wire
XL1 l1 q1 vdd 0 sg13g2_buf_1
XL2 l2 q2 vdd 0 sg13g2_buf_1
XW1 q1 0 cparasitic c=3f
XW2 q2 0 cparasitic c=3f

.save v(q1) v(q2)
.options klu method=gear reltol=1e-4
.control
let vd = @vsupref[dc]
let vh = vd/2
let lo = 0
let hi = 2e-9
let done = 0
let n = 0
while n lt 14
  let w = (lo + hi)/2
  let t1 = 6.075e-9 + w
  let t2 = t1 + 0.075e-9
  alter vc1 pwl = [ 0 0 6e-9 0 6.075e-9 $&vd $&t1 $&vd $&t2 0 ]
  alter vc2 pwl = [ 0 0 2e-9 0 2.075e-9 $&vd 3.075e-9 $&vd 3.15e-9 0 6e-9 0 6.075e-9 $&vd $&t1 $&vd $&t2 0 ]
  tran 5p 9n 0 5p
  let tend = time[length(time) - 1]
  let q1e = -1
  let q2e = -1
  let q2w = -1
  if tend ge 8.9e-9
    let done = done + 1
    meas tran q1e find v(q1) at=8.5n
    meas tran q2e find v(q2) at=8.5n
    meas tran q2w find v(q2) at=5.9n
  end
  let took = (q1e gt 0.9*vd) & (q2e ge 0) & (q2e lt 0.1*vd) & (q2w gt 0.9*vd)
  let wps = w*1e12
  echo "# pulse $&wps ps: F1 $&q1e V, F2 $&q2w V then $&q2e V, taken $&took"
  if took
    let hi = w
  else
    let lo = w
  end
  destroy $curplot
  let n = n + 1
end
if (done eq 14) & (hi lt 2e-9)
  let flop_pulse_ns = hi*1e9
  echo flop_pulse_ns = $&flop_pulse_ns
end
.endc
.end
