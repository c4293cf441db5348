* gate_balance: RET bisected to the clock gate's balance point against CLK's rising edge, the sequencer in the kit's cells on GCLK
* The clock gate with the sequencer (build/seq/seq_gates.spice) and the top's control buffers, all on
* VDD. ISO, from a kit buffer, is high until 1 ns, which resets the sequencer and clears REQ, and low
* for the rest of the run. CLK arms the gate (high 1.5 to 3 ns), gives the wake edge at 5 ns, which
* takes no access, and then rises at 15 ns, the edge under test, and stays high for thigh ns (10 in
* the rows: 20 ns at 50 %; a shorter high phase shows the held request), with a write of
* 0xEDCB to row 5 set up 5 ns before it, and the inputs change to a write of 0x1234 to row 15 at
* 30 ns. RET rises d before the edge under test. d = 1.5 ns takes no pulse and d = -0.5 ns (after
* the edge) a whole one, and runs 0 and 1 check both; then 22 halvings keep one outcome on each
* side, so the last interval is 2 ns / 2^22, under 0.5 fs. Every run is judged: GCLK absent (below
* 10 % of VDD) or whole (above 90 %, with nothing after it), its width above 90 % and how late it
* rises after CLK, the arbiter decided by the end, and the sequencer holding the whole write where
* GCLK pulsed and none of it where it did not. CLK and RET come through buf_4, as a power manager's
* drivers would.
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/build/seq/seq_gates.spice"

VDD VDD 0 {vdd}
Vsupref supref 0 {vdd}
Rsupref supref 0 1meg

* inputs: 150 ps sources into kit buffers on their own supply, which follows VDD
VIO VIO 0 {vdd}
VISO ISO_s 0 PWL(0 {vdd} 1.000n {vdd} 1.150n 0)
VCLK CLK_s 0 PWL(0 0 1.500n 0 1.650n {vdd} 3.000n {vdd} 3.150n 0 4.925n 0 5.075n {vdd} 7.925n {vdd} 8.075n 0 14.925n 0 15.075n {vdd} {(14.925 + thigh)*1e-9} {vdd} {(15.075 + thigh)*1e-9} 0)
VRET RET_s 0 PWL(0 0 13.000n 0 13.150n {vdd})
VRE RE_s 0 0
VWE WE_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd})
VA0 A0_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd})
VA1 A1_s 0 PWL(0 {0*vdd} 30.000n {0*vdd} 30.150n {1*vdd})
VA2 A2_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd})
VA3 A3_s 0 PWL(0 {0*vdd} 30.000n {0*vdd} 30.150n {1*vdd})
VD0 D0_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD1 D1_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD2 D2_s 0 PWL(0 {0*vdd} 30.000n {0*vdd} 30.150n {1*vdd})
VD3 D3_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD4 D4_s 0 PWL(0 {0*vdd} 30.000n {0*vdd} 30.150n {1*vdd})
VD5 D5_s 0 PWL(0 {0*vdd} 30.000n {0*vdd} 30.150n {1*vdd})
VD6 D6_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD7 D7_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD8 D8_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD9 D9_s 0 PWL(0 {0*vdd} 30.000n {0*vdd} 30.150n {1*vdd})
VD10 D10_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD11 D11_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD12 D12_s 0 PWL(0 {0*vdd} 30.000n {0*vdd} 30.150n {1*vdd})
VD13 D13_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD14 D14_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
VD15 D15_s 0 PWL(0 {0*vdd} 10.000n {0*vdd} 10.150n {1*vdd} 30.000n {1*vdd} 30.150n {0*vdd})
* CLK, RET and ISO through buf_4; the other inputs through buf_1
XICLK CLK CLK_s VIO 0 sg13g2_buf_4
XIRET RET RET_s VIO 0 sg13g2_buf_4
XIISO ISO ISO_s VIO 0 sg13g2_buf_4
XIRE RE RE_s VIO 0 sg13g2_buf_1
XIWE WE WE_s VIO 0 sg13g2_buf_1
XIA0 A0 A0_s VIO 0 sg13g2_buf_1
XIA1 A1 A1_s VIO 0 sg13g2_buf_1
XIA2 A2 A2_s VIO 0 sg13g2_buf_1
XIA3 A3 A3_s VIO 0 sg13g2_buf_1
XID0 D0 D0_s VIO 0 sg13g2_buf_1
XID1 D1 D1_s VIO 0 sg13g2_buf_1
XID2 D2 D2_s VIO 0 sg13g2_buf_1
XID3 D3 D3_s VIO 0 sg13g2_buf_1
XID4 D4 D4_s VIO 0 sg13g2_buf_1
XID5 D5 D5_s VIO 0 sg13g2_buf_1
XID6 D6 D6_s VIO 0 sg13g2_buf_1
XID7 D7 D7_s VIO 0 sg13g2_buf_1
XID8 D8 D8_s VIO 0 sg13g2_buf_1
XID9 D9 D9_s VIO 0 sg13g2_buf_1
XID10 D10 D10_s VIO 0 sg13g2_buf_1
XID11 D11 D11_s VIO 0 sg13g2_buf_1
XID12 D12 D12_s VIO 0 sg13g2_buf_1
XID13 D13 D13_s VIO 0 sg13g2_buf_1
XID14 D14 D14_s VIO 0 sg13g2_buf_1
XID15 D15 D15_s VIO 0 sg13g2_buf_1

* no step over 20 ps from 13.4 to 18.5 ns, where RET rises and the arbiter decides: corners on an unloaded source
Vfine fine 0 PWL(13.40n 0 13.42n 1 13.44n 0 13.46n 1 13.48n 0 13.50n 1 13.52n 0 13.54n 1 13.56n 0 13.58n 1 13.60n 0 13.62n 1 13.64n 0 13.66n 1 13.68n 0 13.70n 1 13.72n 0 13.74n 1 13.76n 0 13.78n 1 13.80n 0 13.82n 1 13.84n 0 13.86n 1 13.88n 0 13.90n 1 13.92n 0 13.94n 1 13.96n 0 13.98n 1 14.00n 0 14.02n 1 14.04n 0 14.06n 1 14.08n 0 14.10n 1 14.12n 0 14.14n 1 14.16n 0 14.18n 1 14.20n 0 14.22n 1 14.24n 0 14.26n 1 14.28n 0 14.30n 1 14.32n 0 14.34n 1 14.36n 0 14.38n 1 14.40n 0 14.42n 1 14.44n 0 14.46n 1 14.48n 0 14.50n 1 14.52n 0 14.54n 1 14.56n 0 14.58n 1 14.60n 0 14.62n 1 14.64n 0 14.66n 1 14.68n 0 14.70n 1 14.72n 0 14.74n 1 14.76n 0 14.78n 1 14.80n 0 14.82n 1 14.84n 0 14.86n 1 14.88n 0 14.90n 1 14.92n 0 14.94n 1 14.96n 0 14.98n 1 15.00n 0 15.02n 1 15.04n 0 15.06n 1 15.08n 0 15.10n 1 15.12n 0 15.14n 1 15.16n 0 15.18n 1 15.20n 0 15.22n 1 15.24n 0 15.26n 1 15.28n 0 15.30n 1 15.32n 0 15.34n 1 15.36n 0 15.38n 1 15.40n 0 15.42n 1 15.44n 0 15.46n 1 15.48n 0 15.50n 1 15.52n 0 15.54n 1 15.56n 0 15.58n 1 15.60n 0 15.62n 1 15.64n 0 15.66n 1 15.68n 0 15.70n 1 15.72n 0 15.74n 1 15.76n 0 15.78n 1 15.80n 0 15.82n 1 15.84n 0 15.86n 1 15.88n 0 15.90n 1 15.92n 0 15.94n 1 15.96n 0 15.98n 1 16.00n 0 16.02n 1 16.04n 0 16.06n 1 16.08n 0 16.10n 1 16.12n 0 16.14n 1 16.16n 0 16.18n 1 16.20n 0 16.22n 1 16.24n 0 16.26n 1 16.28n 0 16.30n 1 16.32n 0 16.34n 1 16.36n 0 16.38n 1 16.40n 0 16.42n 1 16.44n 0 16.46n 1 16.48n 0 16.50n 1 16.52n 0 16.54n 1 16.56n 0 16.58n 1 16.60n 0 16.62n 1 16.64n 0 16.66n 1 16.68n 0 16.70n 1 16.72n 0 16.74n 1 16.76n 0 16.78n 1 16.80n 0 16.82n 1 16.84n 0 16.86n 1 16.88n 0 16.90n 1 16.92n 0 16.94n 1 16.96n 0 16.98n 1 17.00n 0 17.02n 1 17.04n 0 17.06n 1 17.08n 0 17.10n 1 17.12n 0 17.14n 1 17.16n 0 17.18n 1 17.20n 0 17.22n 1 17.24n 0 17.26n 1 17.28n 0 17.30n 1 17.32n 0 17.34n 1 17.36n 0 17.38n 1 17.40n 0 17.42n 1 17.44n 0 17.46n 1 17.48n 0 17.50n 1 17.52n 0 17.54n 1 17.56n 0 17.58n 1 17.60n 0 17.62n 1 17.64n 0 17.66n 1 17.68n 0 17.70n 1 17.72n 0 17.74n 1 17.76n 0 17.78n 1 17.80n 0 17.82n 1 17.84n 0 17.86n 1 17.88n 0 17.90n 1 17.92n 0 17.94n 1 17.96n 0 17.98n 1 18.00n 0 18.02n 1 18.04n 0 18.06n 1 18.08n 0 18.10n 1 18.12n 0 18.14n 1 18.16n 0 18.18n 1 18.20n 0 18.22n 1 18.24n 0 18.26n 1 18.28n 0 18.30n 1 18.32n 0 18.34n 1 18.36n 0 18.38n 1 18.40n 0 18.42n 1 18.44n 0 18.46n 1 18.48n 0 18.50n 1)
Rfine fine 0 1meg

* the clock gate under test
XCG CLK RET ISO GCLK REQ VDD 0 clkgate
XCREQ REQ 0 cparasitic c=10f

* the sequencer on GCLK, and the top's control buffers with the core's input loads
XSEQ GCLK ISO WE RE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 pre_n_s rwlen_s wwlen_s wen_s len_s aq0_s aq1_s aq2_s aq3_s dq0_s dq1_s dq2_s dq3_s dq4_s dq5_s dq6_s dq7_s dq8_s dq9_s dq10_s dq11_s dq12_s dq13_s dq14_s dq15_s rdy_s VDD 0 seq
XBpre PRE_N pre_n_s VDD 0 sg13g2_buf_4
XBlen LEN len_s VDD 0 sg13g2_buf_4
XBwen WEN wen_a VDD 0 sg13g2_buf_4
XDwen wen_d wen_s VDD 0 sg13g2_dlygate4sd3_1
XAwen wen_a wen_s wen_d VDD 0 sg13g2_and2_1
XBrwl RWLEN rwlen_s VDD 0 sg13g2_buf_2
XBwwl WWLEN wwlen_s VDD 0 sg13g2_buf_2
XBa0 AQ0 aq0_s VDD 0 sg13g2_buf_2
XBa1 AQ1 aq1_s VDD 0 sg13g2_buf_2
XBa2 AQ2 aq2_s VDD 0 sg13g2_buf_2
XBa3 AQ3 aq3_s VDD 0 sg13g2_buf_2
XBd0 DQ0 dq0_s VDD 0 sg13g2_buf_1
XBd1 DQ1 dq1_s VDD 0 sg13g2_buf_1
XBd2 DQ2 dq2_s VDD 0 sg13g2_buf_1
XBd3 DQ3 dq3_s VDD 0 sg13g2_buf_1
XBd4 DQ4 dq4_s VDD 0 sg13g2_buf_1
XBd5 DQ5 dq5_s VDD 0 sg13g2_buf_1
XBd6 DQ6 dq6_s VDD 0 sg13g2_buf_1
XBd7 DQ7 dq7_s VDD 0 sg13g2_buf_1
XBd8 DQ8 dq8_s VDD 0 sg13g2_buf_1
XBd9 DQ9 dq9_s VDD 0 sg13g2_buf_1
XBd10 DQ10 dq10_s VDD 0 sg13g2_buf_1
XBd11 DQ11 dq11_s VDD 0 sg13g2_buf_1
XBd12 DQ12 dq12_s VDD 0 sg13g2_buf_1
XBd13 DQ13 dq13_s VDD 0 sg13g2_buf_1
XBd14 DQ14 dq14_s VDD 0 sg13g2_buf_1
XBd15 DQ15 dq15_s VDD 0 sg13g2_buf_1
* the core's input loads (estimated, as in gate_race)
XCAQ0 AQ0 0 cparasitic c=20f
XCAQ1 AQ1 0 cparasitic c=20f
XCAQ2 AQ2 0 cparasitic c=20f
XCAQ3 AQ3 0 cparasitic c=20f
XCDQ0 DQ0 0 cparasitic c=10f
XCDQ1 DQ1 0 cparasitic c=10f
XCDQ2 DQ2 0 cparasitic c=10f
XCDQ3 DQ3 0 cparasitic c=10f
XCDQ4 DQ4 0 cparasitic c=10f
XCDQ5 DQ5 0 cparasitic c=10f
XCDQ6 DQ6 0 cparasitic c=10f
XCDQ7 DQ7 0 cparasitic c=10f
XCDQ8 DQ8 0 cparasitic c=10f
XCDQ9 DQ9 0 cparasitic c=10f
XCDQ10 DQ10 0 cparasitic c=10f
XCDQ11 DQ11 0 cparasitic c=10f
XCDQ12 DQ12 0 cparasitic c=10f
XCDQ13 DQ13 0 cparasitic c=10f
XCDQ14 DQ14 0 cparasitic c=10f
XCDQ15 DQ15 0 cparasitic c=10f
XCRWLEN RWLEN 0 cparasitic c=20f
XCWWLEN WWLEN 0 cparasitic c=20f
XCWEN WEN 0 cparasitic c=100f
XCPRE_N PRE_N 0 cparasitic c=100f
XCLEN LEN 0 cparasitic c=100f

.save v(clk) v(gclk) v(xcg.x1) v(xcg.x2) v(wwlen_s) v(rwlen_s) v(aq0_s) v(aq1_s) v(aq2_s) v(aq3_s) v(dq0_s) v(dq1_s) v(dq2_s) v(dq3_s) v(dq4_s) v(dq5_s) v(dq6_s) v(dq7_s) v(dq8_s) v(dq9_s) v(dq10_s) v(dq11_s) v(dq12_s) v(dq13_s) v(dq14_s) v(dq15_s)
.options klu method=gear reltol=1e-4
.control
let vd = @vsupref[dc]
let vh = vd/2
let v10 = 0.1*vd
let v90 = 0.9*vd
* the word that the edge under test registers, bit by bit: WWLEN (the write held), AQ = 5, DQ = 0xEDCB
let want = vector(22)
let want[0] = 1
let want[1] = 1
let want[2] = 0
let want[3] = 1
let want[4] = 0
let want[5] = 0
compose wdq values 1 1 0 1 0 0 1 1 1 0 1 1 0 1 1 1
let k = 0
while k lt 16
  let want[k + 6] = wdq[k]
  let k = k + 1
end
* d = 1.5 ns takes no pulse, d = -0.5 ns a whole one; runs 0 and 1 check that
let lo = 1.5e-9
let hi = -0.5e-9
let runs = 0
let bad_bracket = 0
let runts = 0
let mixed = 0
let undecided = 0
let width_min = 1e9
let fails = 0
let late_max = 0
let rise_max = 0
let n = 0
while n lt 24
  let d = (lo + hi)/2
  if n eq 0
    let d = lo
  end
  if n eq 1
    let d = hi
  end
  let t0 = 15e-9 - d - 0.075e-9
  let t1 = t0 + 0.15e-9
  alter vret pwl = [ 0 0 $&t0 0 $&t1 $&vd ]
  tran 20p 33n 0 0.2n
  let tend = time[length(time) - 1]
  if tend lt 32.9e-9
    echo "# run $&n stopped at $&tend s"
    let n = 100
  else
    let runs = runs + 1
    * a failed measure leaves -1 and counts as a failure of the run, never as a pass
    let pk = -1
    let tclk = -1
    meas tran pk max v(gclk) from=14n to=33n
    meas tran tclk when v(clk)=$&vh rise=1 td=14n
    let fails = fails + (pk lt 0) + (tclk lt 0)
    let taken = pk gt vh
    let full = pk gt v90
    let absent = (pk ge 0) & (pk lt v10)
    let late = 0
    let width = 0
    let rise = 0
    if full
      let tr50 = -1
      let tr10 = -1
      let tr90 = -1
      let tf90 = -1
      let tf10 = -1
      let after = 1e3
      meas tran tr50 when v(gclk)=$&vh rise=1 td=14n
      meas tran tr10 when v(gclk)=$&v10 rise=1 td=14n
      meas tran tr90 when v(gclk)=$&v90 rise=1 td=14n
      if tr90 gt 0
        meas tran tf90 when v(gclk)=$&v90 fall=1 td=$&tr90
        meas tran tf10 when v(gclk)=$&v10 fall=1 td=$&tr90
      end
      if tf10 gt 0
        meas tran after max v(gclk) from=$&tf10 to=33n
      end
      let fails = fails + (tr50 lt 0) + (tr10 lt 0) + (tr90 lt 0)
      * a pulse that has not ended by the end of the run, or is followed by another, is not whole
      if (tf90 lt 0) | (tf10 lt 0) | (after gt v10)
        let runts = runts + 1
      else
        let late = (tr50 - tclk)*1e9
        let width = (tf90 - tr90)*1e9
        let rise = (tr90 - tr10)*1e9
        let late_max = late_max + (late gt late_max)*(late - late_max)
        let rise_max = rise_max + (rise gt rise_max)*(rise - rise_max)
        let width_min = width_min + (width lt width_min)*(width - width_min)
      end
    end
    if (full eq 0) & (absent eq 0)
      let runts = runts + 1
    end
    * decided by the end: one of the arbiter's nodes at each rail
    let x1e = -1
    let x2e = -1
    meas tran x1e find v(xcg.x1) at=32.9n
    meas tran x2e find v(xcg.x2) at=32.9n
    let fails = fails + (x1e lt -0.5) + (x2e lt -0.5)
    if abs(x1e - x2e) lt v90
      let undecided = undecided + 1
    end
    * the registered state before the end: the whole write or none of it
    let nw = 0
    let n0 = 0
    let b = 0
    foreach node wwlen_s aq0_s aq1_s aq2_s aq3_s rwlen_s dq0_s dq1_s dq2_s dq3_s dq4_s dq5_s dq6_s dq7_s dq8_s dq9_s dq10_s dq11_s dq12_s dq13_s dq14_s dq15_s
      let lv = -1
      meas tran lv find v($node) at=32.9n
      let fails = fails + (lv lt -0.5)
      let bit = lv gt vh
      let nw = nw + (bit eq want[b])
      let n0 = n0 + (bit eq 0)
      let b = b + 1
    end
    let whole = nw eq 22
    let none = n0 eq 22
    if (whole & (taken eq 0)) | (none & taken) | ((whole eq 0) & (none eq 0))
      let mixed = mixed + 1
    end
    let dfs = d*1e15
    echo "# run $&n: RET $&dfs fs before the edge, GCLK peak $&pk V, $&late ns late, $&width ns wide above 90 %, rise $&rise ns; taken $&taken, word bits $&nw of 22, untaken bits $&n0 of 22"
    if n eq 0
      let bad_bracket = bad_bracket + taken
    end
    if n eq 1
      let bad_bracket = bad_bracket + (taken eq 0)
    end
    if n ge 2
      if taken
        let hi = d
      else
        let lo = d
      end
    end
    destroy $curplot
  end
  let n = n + 1
end
echo "# $&runs runs, $&fails failed measures, $&bad_bracket runs 0 and 1 against their expected outcome"
* the width and the lateness come only from whole pulses; with none, they are not printed
if (runs eq 24) & (bad_bracket eq 0) & (fails eq 0) & (width_min lt 1e9)
  let bal_step_fs = (lo - hi)*1e15
  let bal_ret_ps = (lo + hi)/2*1e12
  echo bal_runs = $&runs
  echo bal_step_fs = $&bal_step_fs
  echo bal_ret_ps = $&bal_ret_ps
  echo bal_runts = $&runts
  echo bal_mixed = $&mixed
  echo bal_undecided = $&undecided
  echo bal_width_ns = $&width_min
  echo bal_late_ns = $&late_max
  echo bal_rise_ns = $&rise_max
end
.endc
.end
