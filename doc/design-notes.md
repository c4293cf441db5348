# Design notes

Each design failure met on the way: what failed, the cause, the fix, and the run that showed it.
Runs are `signoff sim signoff/blarik.toml BENCH --corner CORNER` unless stated, on the date given. Notes marked
"open" are listed in signoff/pending.

## Hold margin extractor threw away a real lobe at ss_cold (2026-12-23)
- Failed: `signoff sim signoff/blarik.toml hold_snm --corner ss_cold` printed `snm_mv = 0` for 17 of 50
  samples while the others gave 225 to 263 mV.
- Cause: tools/snm.py took any region of the rotated curves that reached the end of the sweep for a tail,
  not a lobe. At ss_cold the high output at the start of the sweep overshoots the supply by 0.4 uV, which put
  the stored-0 stable point just past the end of the other curve.
- Fix: lobes are told from tails by the order of the signs of the curves' separation (the stable points' loop
  gain is below 1), not by where the region ends. Regression cases: an analytic butterfly lifted by 1 uV, and
  tests/cases/butterfly_ss_cold.txt (sample 6 of that run, thinned).
- Shown by: the same command again, 50 of 50 samples valid, worst 224.74 mV.

## Slow sense: 3.13 ns from read wordline to Q at ss -20 C (2026-12-23)
- Failed: the first read periphery, on 16 cells with the read wordline from a buffer (a standalone ngspice
  deck at ss -20 C, 0.8 V), gave 3.13 ns against the 4 ns budget with little margin left for the decoder.
- Cause: the sense tripped only once RBL was near 0.2 V: its output carried the gate of a single 0.15u/2u
  keeper, and the latch's 0.3u series pull-down needed the sense output near 0.7 V.
- Fix: the keeper split into a long device with its gate on VSS and a short switch on the sense output; the
  latch pull-down widened to 0.6u and the output PMOS with it.
- Shown by: the same deck, 2.63 ns; then `signoff sim signoff/blarik.toml read_access --corner ss_cold --samples 0`
  with the decoder, t_wl_q_ns = 2.75.

## Precharge fighting a still-open read stack (2026-12-23)
- Failed: with a fast local precharge gate the precharge turned on 0.7 ns (tt) to 1.2 ns (ss -20 C) before the
  read wordline fell; the RBL charge per read of 1 was 18.0 fC against 12.8 fC without the overlap, which put
  the 16 read bitlines at 0.23 pJ a read against their 0.25 pJ budget (standalone ngspice decks).
- Cause: the row decoder lowers RWL 1.1 ns (tt) to 2 ns (ss) after RWLEN, and LEN, which releases the
  precharge through the interlock, falls at the same clock edge.
- Fix: the local precharge gate (NOR3 and inverter) turns the precharge on slowly: its series PMOS are long, so
  the precharge starts about 1 ns after LEN falls (1.5 ns at ss_cold) and softly.
- Shown by: `signoff sim signoff/blarik.toml read_access --corner tt --samples 0`, len_lead_ns = 1.04;
  12.1 fC a read of 1 at tt (standalone deck).

## Read periphery leaking 64 to 109 pA each at 0.6 V, tt (2026-12-23)
- Failed: the first two cuts of the read periphery leaked 64 to 109 pA each at 0.6 V, tt 27 C: 1.0 to 1.75 nA
  for 16 columns, a quarter to nearly half of the 4 nA periphery budget (standalone operating points).
- Cause: a long-L NMOS NAND3 stack (this kit's NMOS leak more at long L), a 1.0u output PMOS, the sense's PMOS
  stack and the /PRE_N inverter.
- Fix: the precharge gate as a NOR3 with long-L PMOS; wide PMOS split into 0.15u fingers, which in this kit
  leak about a third as much per um.
- Shown by: the same operating points, 21 pA each (0.34 nA for 16) at tt, 4.1 nA each at ff 85 C.

## Collapse window too short at ss -20 C, 0.8 V (2026-12-23)
- Failed: with about 1.4 ns of CLR the write bitlines went low only about 0.9 ns after CLR rose and WWL about
  0.9 ns after WP, so CLR ended before the row's supply had collapsed: VDDC fell only to 0.78 V and the cell was
  written as a plain 6T write (standalone ngspice deck of the write assist, write drivers and one row at ss).
- Cause: tc was sized on the assist alone; the path through the write driver's gates and the decoder's
  wordline driver adds about 1 ns at ss -20 C.
- Fix: tc sized on the whole path: 2.5 ns at ss -20 C (the plan's "tc ~ 1 ns" does not hold there).
- Shown by: `signoff sim signoff/blarik.toml write_margin --corner ss_cold --samples 0`, wm_mv = 175.8 with
  CLR covering the collapse by 1.15 ns.

## Restore lead about 1.0 ns at ff 85 C, 1.2 V (2026-12-23)
- Failed: VDDC was back to 90% of VDD only about 1.0 ns before WWL fell to 50% at ff 85 C, 1.2 V
  (`--corner ff_hot --at vdd=1.2 --samples 0` on an earlier cut).
- Cause: plain inverter delay stages shrink 2.6 to 3.3 times from ss -20 C to ff 85 C, and WP ended through the
  pulse latch's reset, four gates more than FLT.
- Fix: WP ends on its own timer tap; the restore stage gets an NMOS gate capacitor, which takes charge only above
  its threshold, so that stage shrinks only about 2.45 times over the corners.
- Shown by: the same command, restore_lead_ns = 1.17.

## Write-margin bench looping forever (2026-12-23)
- Failed: the bisection loop of the first write_margin deck never ended (standalone ngspice run).
- Cause: the loop's variables were made after the first transient and belonged to its plot, which each later run
  replaced, so the loop's counter was lost each time.
- Fix: every loop variable is made before the first run.
- Shown by: `signoff sim signoff/blarik.toml write_margin --corner tt --samples 0`, 40 s.

## Faster stages in the write assist rejected for retention leakage (2026-12-23)
- Failed: stacking the NMOS of the delay stages' sense inverters cut their leakage 60 times but slowed the stages
  1.5 times at ss and not at ff, which broke the restore lead at 1.2 V (standalone decks).
- Fix: kept the single 0.15u/0.6u NMOS; the assist leaks 0.51 nA at 0.6 V tt, inside the periphery budget.

## Whole-circuit decks ten times slower than they need be (2026-12-23)
- Failed: march_aid at tt had not finished after 20 minutes (`signoff sim signoff/blarik.toml march_aid --corner tt`),
  and the energy deck took 11 minutes for 110 ns of the core.
- Cause: `tran 20p ...` and `tran 10p ...`: ngspice takes the print step as the largest internal step when
  none is given, so every run was forced through 20 ps (10 ps) steps; and the default sparse solver spent a
  third of each operating point factoring. A 60 ns slice of march_aid showed the split: 42 s of transient and
  55 s of operating point with SPARSE, 110 s in all with KLU.
- Fix: `tran 0.1n TSTOP 0 1n` (0.1 ns print grid for the checks, 1 ns largest step; the time-step control
  still resolves every edge) and `.options klu`.
- Shown by: march_aid at tt in 12 minutes (bits_correct = 256) and energy at tt in 78 s (e_wr_rd_pj = 1.43),
  both `signoff sim ... --corner tt` while three other whole-circuit runs shared the machine. XSPICE
  devices force trtol to 1, so the marches still take many more time points than a purely analog deck.

## Wordline-glitch measure counted the read wordline's own fall (2026-12-23)
- Failed: march_aid at tt printed wl_glitch_mv = 814.83 with every bit correct.
- Cause: the measure masked each row's wordlines only until 1 ns after the next rising edge, but a read
  wordline falls through the decoder 1.1 ns (tt) to 2 ns (ss -20 C) after RWLEN, which itself follows that
  edge; the tail of the addressed row's own RWL was taken for a glitch.
- Fix: each row's window runs 4 ns past the next rising edge (tools/march.py); another row's glitch in that
  time still counts, since every row has its own windows.
- Shown by: the same run's saved wordlines measured again with the new windows: 20.8 mV.

## Checkerboard at fs_hot, 0.8 V: the simulation stopped and the bench counted the rest (2026-12-23)
- Failed: in the CI sign-off run of 2026-12-23, march_cb at fs_hot (fast NMOS, slow PMOS, 85 C) at 0.8 V gave
  bits_correct = 384 of 512 and printed no wwl_data_gap_ns; every other corner gave 512: tt, ss_cold, sf_cold
  and ff_hot at 0.8 V, and ff_hot and fs_hot at 1.2 V.
- Cause, from a rerun with the per-read counts (`signoff sim signoff/blarik.toml march_cb --corner fs_hot
  --at vdd=0.8`, 2026-12-23): ngspice stopped the transient at 1.426 us, "Timestep too small ... trouble with
  node clk", in the inverse-write phase. The first 16 reads (after retention) were all right, 16 of 16 bits
  each; the 16 reads after the stop were counted from samples past the end of the data, 8 of 16 each (the
  bits expected low). So no bit was seen to fail: the circuit's function at this corner is not yet known.
  Two faults: a convergence failure at the bench's clock pin, and a bench that counts reads it never simulated.
  signoff voids a run that ngspice reports an error in, so this run gives no value to any of its rows
  (checkerboard, wl_glitch, wwl_data_gap, wake_clock_high at fs_hot, 0.8 V); all four stand in signoff/pending.
- Fix: the decks written by tools/march.py now print no figure unless the transient reached within 1 ns of its
  end (the time of the last point is also written to the log); shown by march_aid and retention at tt, which
  still print every figure (`signoff sim signoff/blarik.toml march_aid --corner tt`, and retention, 2026-12-23).
- Still open: the clock pin's convergence at fs_hot (method=gear, which the kit's notes name for this, or the
  clock source's edge) is to be tried there.
- Status: the clock pin's stop is gone. The fs_hot, 0.8 V run then stopped at 186.5 ns inside a write (see
  "Timestep too small" below) until the restore stage of the write assist was rebuilt (2026-12-25); it now runs
  through.

## Retention current 1043 nA at ff_hot against 1 uA (2026-12-23)
- Failed: `signoff sim signoff/blarik.toml retention --corner ff_hot,fs_hot`: i_ret_na = 1043.4 at ff_hot
  (143.5 at fs_hot; 5.5 at tt).
- Cause, by estimate from the cells' leakage at 0.6 V, 85 C (not yet split by simulation): the cells about
  200 nA, the read periphery 66 nA, the write assist 50 nA; most of the rest is in the kit's buffers on VDD,
  the sequencer's output buffers (buf_1 to buf_4, minimum-length, wide) and the bench's 17 output load buffers,
  which the bench wrongly counts.
- Fix planned: move the bench's output loads off VDD; stacked or long-L PMOS drivers for the sequencer's
  outputs, which idle in retention.
- Status: met with the two supply domains: 477.4 nA at ff_hot, 5.79 nA at tt (CI sign-off run, clean clone,
  2026-12-24).

## Retention bench not settled at sf_cold (2026-12-23)
- Failed: in the CI sign-off run of 2026-12-23 the retention bench at sf_cold printed no i_ret_na: the supply
  current averaged over its windows was +14.7 nA (clock stopped) and +9.7 nA (running), flowing back into VDD.
- Cause: 400 ns after VDD ramps from 0.8 V to 0.6 V, nodes that only leakage discharges (at -20 C, a few pA)
  are still falling and return their charge to the supply; the deck prints a current only when it flows out
  of VDD, so it printed nothing, as a failed measure should.
- Fix planned: settle long enough at the cold corners (or start the retention windows from a .ic state at
  0.6 V, as the plan's retention bench does) before the current is averaged.
- Status: settled: 2.03 nA at sf_cold and 0.72 nA at ss_cold (CI sign-off run, clean clone, 2026-12-24).

## Gate-level sequencer stops the whole-circuit transient (2026-12-24)
- Failed: march_aid with the sequencer as the kit's cells (tools/seq_netlist.py) stopped with "timestep too
  small" at tt: at 62.8 ns (trapezoidal rule, node xiclk.net1), at 53.4 ns (gear) and at 148 ns (trapezoidal,
  with the switched domain), each time with the bench's clock or RET input buffer named. Hand-run copies of
  the signoff deck, /tmp run folders, 2026-12-24.
- Cause: the saved node voltages before the stop showed a point-to-point oscillation of 0.32 V on the
  internal gate node (GP) of the clock buffer's first stage and of 4 mV on the clock inverters of all 23
  flip-flops: the PSP model's internal gate node, with no gate resistance (rfmode=0), is stiff, and the
  transistor-level clock tree of the sequencer keeps exciting it. The same deck with the sequencer's RTL
  under d_cosim ran through the same point (170 ns, trapezoidal rule), and so did the gate-level deck with
  method=gear and reltol=1e-4, which the kit's notes name for this (6.5 min against 3.1 min).
- Fix: the marches and the sweeps keep the RTL under d_cosim (rtl/seq_cosim.spice), as the architecture
  plans; the retention bench, where nothing switches, and the wake bench use the gate netlist, the wake bench
  with method=gear, which ran its whole power-up at tt (gear with reltol=1e-4 also did, twice as slowly).
  The input bridges now switch at 40% and 60% of vdd instead of both at 50%.

## The first operating point took minutes (2026-12-24)
- Failed: with the two supply domains, the operating point of march_aid and wake went to gmin stepping and
  had not converged after 4 minutes at tt (the write drivers' bitlines float while ISO is high, and with
  VDDP at 0 V the whole switched domain does).
- Fix: each whole-circuit deck starts the 32 write bitlines at 0 V by .ic and sets the switched supply, at
  vdd for the marches (a wake after a short retention) and at 0 V for retention and wake. Gmin stepping then
  converges in under a minute (march_aid at tt). The wake deck, whose whole switched domain starts at 0 V,
  takes its operating point from a 20 ns settling transient (`optran`), which with d_cosim in the deck was
  slower than gmin stepping.

## The wake bench took the parked write (2026-12-24)
- Failed: the first wake deck read 8 of 16 bits of row 0 in both memories at tt (`signoff sim ... wake`).
- Cause: a bench fault, not the circuit's: the inputs stayed parked on a write of 0x0000 to row 0 for five
  edges, and the memory, awake after about 56 ns, took the write at the second edge after its wake edge as
  it should.
- Fix: a parked write is offered only until the bench sees RDY high (WE = WE_s or (WEP_s and not RDY), kit
  gates on the bench's supply), as a system that waits for RDY would. The first edge after wake still sees
  the parked write and must not take it.

## Extracted column: node names and read timing (2026-12-24)
- The extracted column is flat: a cell's storage node is xb3_q, not xb3.q, so every .ic and probe into the
  column was renamed; a deck run with --schematic would not find them.
- Read access on the extracted column at tt: 2.17 ns (1.36 ns on the first schematic), and len_lead_ns 4.04
  (1.04): the drawn precharge gate is slower (`signoff sim signoff/blarik.toml read_access --corner tt
  --samples 0`, 2026-12-24).

## The bench's output loads in the retention current (2026-12-24)
- Failed: R3-6. The 17 buffers that load Q and RDY sat on the IP's VDD in the retention bench.
- Fix: every whole-circuit deck puts the inputs' drivers on VIO and the outputs' loads on VLD, two supplies
  of the bench's own that follow VDD; i(VDD) is the IP's alone.

## The sequencer's bridges shorted its pins (2026-12-24)
- Failed: march_aid at tt read Q = 0x0000 for every row and never raised a write wordline; ISO, GCLK, WE and
  RE sat near 2 V (`signoff sim signoff/blarik.toml march_aid --corner tt`, saved nodes of a hand-run copy).
- Cause: in rtl/seq_cosim.spice the bridges' digital nodes were named we, re, clk, ret; SPICE names ignore
  case, so each digital node was the analog pin of the same name.
- Fix: every digital node carries the suffix _d.

## Retention controller: leakage, wake delay and drop (2026-12-24)
- Controller current 0.39 nA at tt against its 0.3 nA share (`signoff sim signoff/blarik.toml pwrctl --corner
  tt`, first cut): the wake delay's off sense NMOS (0.15u/0.6u, 35 pA each at 27 C, 5 nA at 85 C), the gate
  leakage of the entry delay's timing capacitors (about 28 pA each at 27 C) and short sense PMOS. Fixed with a
  footer that RET turns off, half the timing-gate area with a 0.6u charging PMOS, and 0.3u sense PMOS: 0.18 nA
  at tt, 6.4 nA at ff_hot.
- A wake delay of stacked short sense NMOS took 31 ns at ss -20 C, 3.3 times its ff 85 C value (hand-run
  copies); long sense NMOS above the footer track the write assist instead.
- The largest VDDP drop during a row write is at ff 85 C, 1.2 V, not at ss -20 C: 4 pF of decoupling gave 5.5%
  there and 3.5% at ss_cold. 6 pF gives 4.91% (ff_hot) and 3.21% (ss_cold); the drop converged only at a
  0.05 ns largest step (4.2% at 0.5 ns), which the deck keeps.
- A CMOS detector of VDDP on VDD trips when VDD - VDDP is below one PMOS threshold, at 56 to 58% of VDD at
  every corner, not at 90%: the wake delay after it covers the rest of the ramp, and the bench measures
  iso_after_good_ns from the real 90% crossing (6.3 ns at ff_hot to 16.7 ns at ss_cold).
- The pulse-latch case: with the write assist's latch forced set while VDDP ramps (hand-run copy at ff_hot),
  the pulse ended 4.7 ns before ISO fell and the row's WWL peaked at 109 mV (9% of 1.2 V) against its clamp.

## Write-margin bench: 48 s a sample (2026-12-24, open)
- Failed: DR-8's 10 s a sample; the deck took 48 s at tt and 43 s at ss_cold (`signoff sim signoff/blarik.toml
  write_margin --corner tt --samples 0`).
- Attempts: (1) KLU, WEN and data at their levels from t = 0, the first word judged early: 35 to 42 s;
  (2) each write run alone from a pulled start word, 0xFFFF to 0xFFFE tried first: 27 to 34 s; (3) the first
  step guessed from the collapse time, the stride doubled until the margin is bracketed, results remembered:
  13 to 15 s through `signoff sim` at tt and ss_cold (-j 1). Every figure of old and new decks agreed to all
  printed digits on 8 runs (nominal and 3 samples at tt and ss_cold: wm_mv 253.125, 246.094, 175.781, 161.719).
- Why not 10 s: parsing the kit's models for about 800 devices costs about 3 s a sample; each search write
  costs about 425 Newton iterations, and at least four are needed. A 1 ns largest step made the timing figures
  wrong (restore_lead_ns 2.093 against 1.986 at a fine step) and saved 11% only, so the deck keeps 0.2 ns.
- Also found: at tt, 38 steps down, the all-flip write leaves all 16 cells near Q = QB = 0.2 V until WWL falls
  and they settle metastably; the margin is set one step earlier by the one-flip write, so it is unaffected.
- Attempt (4), 2026-12-25: the search runs 15 transients at ff_hot and its operating points were a third of a
  sample (`rusage all` on a copy of the CI run's tt sample 1: 10 s of 32 s, about 228 iterations of gmin
  stepping for each). The deck now gives every node a first guess by .nodeset (each at the rail it rests
  at, the cells at mid-supply, where the start pull sets them) and lets plain Newton start: about 26
  iterations an operating point, and 4 of the 52 runs of a corner fall back to gmin stepping. The first
  step now comes from a least-squares fit of the margin to the supply and ln(t_collapse_ns) over the 260
  runs of the CI sign-off of 2026-12-25 (2.9 steps rms at 0.8 V; the old guess was 4.4 steps low on
  average). `signoff sim signoff/blarik.toml write_margin --corner CORNER -j 4`, two corners at a time, at
  all five corners (2026-12-25): wm_mv the same as in that CI run in all 260 runs; search transients 2668
  against 1918; 74.2 core-minutes against 123.6. Alone, the nominal sample takes 11.0 s (tt), 15.6 s
  (ss_cold), 22.1 s (ff_hot), 14.4 s (fs_hot) and 11.2 s (sf_cold). The timing figures moved by at most
  5e-4 of their value (t_collapse_ns, from a slightly different operating point), flt_rest_mv by 0.8%.
- The model's write deck (benches/model_write.sp, with its cells' guesses written by model/bench.py) takes the
  same first guess: its deck took 29 s against 37 s in the CI run at tt, and every figure of the model bench
  came out the same at tt, ss_cold and ff_hot (`signoff sim signoff/blarik.toml model --corner CORNER`,
  2026-12-25).

## Drawn column (2026-12-24)
- Minimum-area faults (M1.d, M2.d) on PCell pads and single-via pads: pads enlarged. Ground lines on the cells'
  lower mirror axes had no Via3 to the Metal4 strap ("port VSS lacks 12 sg13_lv_nmos source/drain" from
  `signoff extract`): a Via3 on both axes of every row.
- The keeper's size 0.15/2 was read as two fingers (Act.a, Gat.d); pSD.b between stacked PMOS implants; WBLB's
  Via2 pad overlapped WBL's track and merged the two nets with DRC clean, found by `signoff extract`.
- First extraction: WBL 29.9 fF of wire (11.3 fF coupling to WBLB) and RBL 18 fF: the read periphery moved above
  the header and the ground row lines stop at the strap (RBL 12.7 fF).
- Read on the extracted column took 4.68 ns at ss_cold against 1.61 ns on the schematic (`signoff sim
  signoff/column.toml column_read --corner ss_cold`): 11 to 17.5 fF of wire on the sense output, the latch
  node and the precharge gate. Regrouping the read periphery gave 4.11 ns (budget 4 ns, limit 8 ns).

## RET reached the clock gate 2 ns late at ss_cold (2026-12-24)
- Failed: `make ret_window` at ss_cold took the write of an edge that RET's source led by 2 ns (the row held
  the new word at offsets -2 to -1 ns).
- Cause: the RET pin carried the read peripheries, the decoder's read enable and their wiring across 16
  columns, about 300 fF; the bench's kit buffer took about 4 ns to raise it at ss -20 C, 0.8 V, and the clock
  gate saw RET cross its threshold about 2 ns after the source's edge (saved nodes of a hand-run copy).
- Fix: a kit buffer (buf_4, always on) drives the core's RET; the pin keeps only the clock gate, the
  controller and that buffer.

## read_access lost 3 of 20 mismatch samples at ss_cold (2026-12-24)
- Failed: `signoff sim signoff/blarik.toml read_access --corner ss_cold --samples 20`: samples 7, 9 and 13
  printed no figure; the worst of the other 17 was 4.82 ns.
- Cause: plain Newton from a zero start sent every node to NaN (the PSP models), then gmin stepping, source
  stepping and the op-by-transient fallback all failed on the SPARSE solver (first node named: the bench's
  PRE_N buffer).
- Fix: `.option noopiter klu` and the write bitlines, hi-Z in a read, started at 0 V by .ic; sample 7 then
  converges in 21 s and reads 4.73 ns (hand-run copy of its deck). The whole-circuit decks got noopiter too.

## RET across a write cycle (2026-12-24)
- `make ret_window` (its two `signoff sim` commands, -j 5 and -j 3): RET at 27 offsets from 2 ns before the
  edge that registers a write to the next edge, at ss_cold (0.8 V, -20 C) and ff_hot (1.2 V, 85 C), on the
  extracted column (doc/ret_window.md). Wherever the run finished, the other 14 rows kept all 224 bits, no row
  was left mixed, the write was taken whole from 0.5 ns after its edge on and not at all when RET led it, and
  the next write was never taken before its own edge. With RET at an edge itself, the edge is taken whole or
  not at all: at ss_cold RET at the write's edge dropped that write, at ff_hot RET at the next edge (+20 ns)
  let the next write through whole.
- Four of the 54 positions stopped with "timestep too small" and give no value: ss_cold +10.5 and +19.5 ns,
  ff_hot 0 and +18.5 ns (next note).

## Restore lead under 1 ns at -20 C, 1.2 V (2026-12-24)
- Failed: `make crossings` (write_margin at every process, -20 C, 1.2 V, 2026-12-24): restore_lead_ns 0.766
  (ff), 0.880 (fs), 0.881 (sf) and 0.875 ns (tt) against the 1 ns ordering, while the write still flips with
  505 to 558 mV of margin. The locked corners run 1.2 V only at 85 C, where the restore lead is longer. The case is
  kept as the row restore_lead_cold_high_supply.
- Cause: the restore stage (tw - tf) was limited by MOS current and shrank 3.5 times from ss -20 C, 0.8 V
  (3.34 ns) to ff -20 C, 1.2 V (0.95 ns), while the header's own restore shrank only from 0.96 to 0.18 ns. A
  longer stage of the same kind moves tw at ss -20 C, 0.8 V, where the written WWL must still be low 1 ns
  before the next word (wwl_data_gap_ns 1.31 ns there).
- Attempt 1: rhigh (20 to 40 um) in series with the stage's PMOS, with the NMOS gate capacitor. At 1.4 ns of
  stage at ff -20 C, 1.2 V the WWL fell later at ss -20 C, 0.8 V (9.26 ns after WWLEN with 40 um, against
  8.72 ns): rhigh spreads 1.67 times from best to worst case, and at ss -20 C the sense inverter turns only
  near 0.65 to 0.7 V, on the slow tail of the RC ramp (stage-3 decks of the assist alone).
- Attempt 2: rppd with the NMOS gate capacitor, 24 sizes of capacitor and sense inverter. At 1.2 ns of lead at
  ff -20 C, 1.2 V the WWL fell only 0.45 ns earlier at ss -20 C, 0.8 V: the NMOS capacitor charges above Vtn,
  in the same slow tail, so the stage does not lengthen with the supply. The resistor on the supply side of
  the switch was also tried; the switch's source sagged as it turned on, and the stage took 4.2 ns at ss.
- Fix: rppd 0.5u x 67u (about 34 kOhm) behind a 1u/0.13u PMOS switch, into a 1.6u x 1.6u PMOS gate capacitor
  (it takes charge only below VDDP - |Vtp|, early on the ramp, a larger share at 1.2 V), sense PMOS 1u. The
  stage is 2.29 ns at ss -20 C, 0.8 V and 1.41 ns at ff -20 C, 1.2 V.
- Shown by: `signoff sim signoff/blarik.toml write_margin --corner ff_hot,fs_hot,sf_cold,tt,ss_cold --at
  temp=-20 --at vdd=1.2 --samples 0` (2026-12-25): restore_lead_ns 1.238 (ff) to 1.510 ns (sf); the five
  corners at 0.8 V and ff_hot and fs_hot at 1.2 V: 1.255 to 1.443 ns; no write margin lower than before;
  WWL end at ss -20 C, 0.8 V 7.79 ns (was 8.72). With 10 samples at ss_cold and ff_hot the worst lead is
  1.064 and 1.242 ns, the worst margin 154.7 and 330.5 mV. e_wr_rd_pj at tt 1.799 pJ (was 1.79); the VDDP
  drop at ff_hot 4.965% (was 4.939%), against 5%.
- Cost, seen in the CI sign-off of 2026-12-25: the worst write margin of the 50 samples at ss_cold fell from
  147.7 to 133.6 mV (sample 20, which gave 161.7 mV with the old stage). Its WWL now falls 5.6 ns after WWLEN
  instead of 6.6 ns, and the likely cause is the shorter time that a cell written at a low wordline level has
  to flip once its supply is back; no run has separated that cause yet. The row's limit is 100 mV.
- Not run again on the new stage: `make crossings` (doc/crossings.md), `make ret_window` (doc/ret_window.md)
  and the idle hold (doc/idle_hold.md) are records of the old stage. The sign-off's own rows at -20 C, 1.2 V
  (restore_lead_cold_high_supply) and every row above ran on the new one.

## Access energy 3.20 pJ against 2 pJ (2026-12-24)
- Failed: e_wr_rd_pj = 3.20 pJ at tt once the charge of the sequencer's output buffers on the core's control
  lines was counted and the column was extracted (`signoff sim signoff/blarik.toml energy --corner tt`).
- Cause, from a copy of the deck with each block on its own ideal source: the column's periphery took
  2.06 pC a write and read (write driver 77 fC, read periphery 51 fC a column), the assist 0.23 pC, the
  decoder 0.16 pC and the control buffers 0.18 pC. In a write the drivers charged one bitline of each column in
  the clock-high phase only for CLR to discharge it, and PRE_N and its 16 precharge gates switched every cycle.
- Fix, each step a run of the same command: the periphery drawn in rows, which about halved the extracted wire
  (WBL 11.9 fF, RBL 12.3 fF): 2.25 pJ; pre_n switching only for a read and wen only in the write's clock-low
  phase (rtl/seq.sv): 1.83 pJ; WEN rising one delay gate late, with CLR (next note): 1.79 pJ.

## VDDP drop 5.3% at ff_hot and 5.9% at fs_hot (2026-12-24)
- Failed: with wen in the clock-low phase, `signoff sim signoff/blarik.toml pwrctl --corner
  tt,ss_cold,ff_hot,sf_cold,fs_hot`: vddp_drop_pct 5.30 (ff_hot) and 5.86 (fs_hot) against 5%.
- Cause: the drivers turned on with WWLEN, about 0.8 ns before the assist's CLR, so the switch carried the
  drivers' charge of 16 bitlines and the assist's pulse in the same nanosecond.
- Fix: WEN rises through the kit's delay gate and an AND2 (about 0.8 ns, as long as WWLEN takes to make CLR)
  and falls at once (cells/blarik.spice, and the benches that model the sequencer's outputs). Same run:
  4.94% at ff_hot, the worst of the five corners.

## The wake edge took the parked write in the co-simulation (2026-12-24)
- Failed: march_aid `wake_bits` 0 of 16 after the sequencer's timing change, and march_cb at ff_hot stopped
  with "timestep too small" (`signoff sim signoff/blarik.toml march_aid --corner tt`, march_cb at ff_hot).
- Cause: the adc bridges give x while an input is between their thresholds, and Verilog takes 0 -> x and
  x -> 1 as two rising edges, so every flop clocked twice at each clock edge: the wake edge, which takes no
  access, was followed at once by a second edge that took the parked write, and the doubled events stepped
  the analog solver into very short steps.
- Fix: rtl/seq_cosim.sv keeps each input's last known level, as a Schmitt input does. A hand rerun of the
  sign-off's march_cb deck at ff_hot, 0.8 V then read 512 of 512 bits and 16 of 16 after the wake.

## Wake deck stopped at tt (2026-12-24)
- Failed: `signoff sim signoff/blarik.toml wake --corner tt` stopped with "timestep too small" at 29.0 ns (and
  at 43.6 ns in the second case) with the trapezoidal rule, damped or not, and with gear at its default
  tolerance; rshunt, gmin, itl4, bypass off, abstol and vntol moved nothing.
- Cause: not found; the stops fall while the gate netlist powers up from 0 V with VDDP.
- Fix: gear at reltol 1e-4 (a tighter tolerance): 64 of 64 bits, highest wordline 42.9 mV, t_wake 55.9 ns and
  45.9 ns, about 8 min (same command).

## Trapezoidal rule damped in the march decks, then dropped (2026-12-24)
- Tried: xmu = 0.45 in every whole-circuit deck. The marches at ss_cold and sf_cold, 0.8 V ran through with
  it, and the energy deck at tt gave 2.243 pJ with it against 2.2505 pJ with the plain rule (0.3% apart).
- Failed: with the corrected co-simulation the checkerboard then stopped with "timestep too small" at tt
  (186.0 ns), fs_hot 0.8 V (306.5 ns), fs_hot 1.2 V (423.3 ns) and ff_hot 1.2 V (202.9 ns)
  (`signoff sim signoff/blarik.toml march_cb --corner CORNER --at vdd=V`, 2026-12-24), where hand runs of the
  plain rule passed the tt and ff_hot points (next note).
- Now: the march, retention, ret_window and idle_hold decks run the plain rule; the energy deck keeps
  xmu = 0.45, with which its figure was made. The RET-window and idle-hold records were made with the damped
  rule.

## "Timestep too small" at fast edges inside the write assist (2026-12-24)
- Failed: march_cb at ff_hot, 1.2 V stopped at 202.9 ns ("timestep too small ... cause unrecorded"), 2.9 ns
  into the clock-low phase of a write, as the write assist's done latch flips (twb falling, done rising, VDDP
  recovering from its drop). The same stop, each time with no node named or a quiet node of a kit cell named,
  ended 4 of the 54 ret_window runs, the wake deck at ss_cold (23.1 ns) and march_cb at fs_hot, 0.8 V with the
  plain trapezoidal rule (186.5 ns).
- Attempts, each on a copy of the sign-off's ff_hot, 1.2 V run folder run from 185 to 203.5 ns by hand: still
  stopped at 202.9 ns without bypass, with the sparse solver in place of KLU, with itl4 = 100, with
  gmin = 1e-10 and with trtol = 1; stopped earlier (182.9 ns) with gear at its default tolerance; ran through
  with the plain trapezoidal rule, with a largest step of 0.2 ns, with backward Euler (four times slower, and
  ngspice crashed on exit), with VDDP tied to VDD and with linear capacitors for the assist's MOS capacitors.
  The whole march with a 0.2 ns largest step then stopped at 1583 ns at ff_hot and at fs_hot, 1.2 V, in the
  same phase of a later write; the wake deck with it ran through at ss_cold (`signoff sim signoff/blarik.toml
  wake --corner ss_cold` on a copy with that step) but took about three times as long.
- Cause: not found. Each change of options or circuit moves the stop to another write instead of removing
  it, and Newton fails at every step down to 1e-21 s, which points at the device evaluation rather than at
  the time step.
- Hand runs from 0 to the stop of the tt run (186.0 ns): the damped rule stopped there again; the plain rule
  and cshunt = 1e-17 ran through; at ff_hot, 1.2 V cshunt = 1e-17 stopped earlier (162.9 ns).
- The wake deck now takes no step over 0.2 ns: with it the deck ran through at all five corners (64 of 64 bits
  each, `signoff sim signoff/blarik.toml wake --corner CORNER` on a copy with that step, 2026-12-24), where
  1 ns stopped at ss_cold; it takes about three times as long.
- Hand runs of the CI run's fs_hot, 0.8 V folder to 192 ns (2026-12-25): the stop at 186.5 ns stayed with
  bypass off, and went away with a largest step of 0.5 ns, with reltol 1e-4, and with gear at reltol 1e-4
  (3.7, 6.3 and 8.0 min against 3.9 min for the stopped run, on a loaded machine).
- Now: with the restore stage charged through a resistor (the note "Restore lead under 1 ns at -20 C, 1.2 V"),
  march_cb at fs_hot, 0.8 V runs through with the plain rule and a 1 ns largest step: 512 bits,
  wl_glitch_mv 18.82, wwl_data_gap_ns 4.423, wake_bits 16 (`signoff sim signoff/blarik.toml march_cb --corner
  fs_hot --at vdd=0.8`, 2026-12-25). The same cell gave 512 bits at tt, ss_cold and ff_hot, 0.8 V. The cause
  of the stop is still not known, and the same stop may come back at another write.

## Sign-off time 499 core-minutes against 180 (2026-12-24, open)
- Failed: the CI run on a clean clone (8 cores, 2026-12-24) took 68 min of wall time and 499 simulation
  core-minutes: march_cb 228 (seven runs of about 32 min each), write_margin 167 (265 runs, about 38 s each),
  wake 58, march_aid 17, the rest under 10 each. Other jobs shared the machine during that run, so the single
  runs were slower than alone (write_margin took 13 to 15 s a sample alone).
- Cause: a march is about 2 us of the whole memory (about 4000 devices and the co-simulated sequencer) at a
  1 ns largest step, and every clock edge forces short steps through every block at once.
- Attempts so far: the largest step and KLU (ten times faster, above), three on write_margin (above), the wake
  deck's largest step. The 180 core-minutes need the march at a third of its time.
- The next CI run (2026-12-24, machine to itself, with the model, the sequencer's bench and flow and four
  faults) took 76 min and 502 core-minutes: march_cb 193, write_margin 146, wake 88, model 23. The wake deck
  grew from 58 to 88 core-minutes when it took the routed sequencer (158 cells against 54).
- Tried on the marches (2026-12-25): ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices (it
  prints "Reducing trtol to 1 for xspice 'A' devices"), which is why `.options trtol=7` changed nothing in the
  kit's notes; `set xtrtol=7` keeps 7. With it, march_cb at tt reached 1587 ns in 13.6 min, about 1.5 times
  faster, but stopped there with "timestep too small", as did ss_cold (148.8 ns), fs_hot (1127 ns) and
  march_aid at tt (773 ns) (`signoff sim signoff/blarik.toml march_cb --corner CORNER --at vdd=0.8` and
  march_aid at tt, on a copy with that setting). The longer steps land in the same fast edges of the write
  assist that stop the fs_hot run. Dropped: the decks keep trtol at 1.
- Measured on the wake deck at tt (a copy of the CI run's folder with `rusage all`, 2026-12-25): 2143
  accepted and 681 rejected time points over 175 ns, about 400 in each 40 ns whether the memories power up
  or idle, 1037 s in all. So the parked idle cycles after the first access edge cost as much as the wake.
- Fix: both memories take their first access at the fourth edge (70 ns) at every corner, so the wake deck
  now parks four edges instead of six and ends at 135 ns. `signoff sim signoff/blarik.toml wake --corner
  CORNER --at vdd=0.8` at tt and ss_cold (2026-12-25) gave every figure as before (64 bits, t_wake 55.90 and
  45.90 ns, wl_wake_mv 14.98 and 7.79, pulse_mv 502.5 and 526.5) in 14.9 and 14.3 min, against 17.3 min for
  the old deck alone at tt and 17.6 to 18.4 min in the CI run.
- The CI run of 2026-12-25 (clean clone, 8 cores, with these changes and the march at fs_hot, 0.8 V now
  running through) took 69 min and 467.5 core-minutes: march_cb 213, write_margin 121, wake 67, model 20,
  march_aid 15.
- Where a march's time goes (a copy of the CI run's march_cb tt folder with `rusage all` and its time points
  written out, run by hand, 2026-12-25): 1497 s; 10951 accepted and 2921 rejected time points, 57443 Newton
  iterations (4.1 a point). The 64 access cycles hold 86% of the points (about 160 a write cycle and 130 a
  read cycle, 11 to 15 in the half nanosecond after each clock or input edge); the 0.5 us hold, at the 1 ns
  largest step, 828 (7.5%); the parked cycles 713 (6.5%).
- Tried on the march at tt (same copies, 2026-12-25), each dropped:
  - `set xtrtol=3`: 1132 s, but wl_glitch_mv 16.83 against 20.68 and wwl_data_gap_ns 4.243 against 4.401;
    `set xtrtol=2`: 1266 s, wl_glitch_mv 18.19, wwl_data_gap_ns 4.404. The glitch figure rests on the short
    steps that trtol = 1 takes, so the tolerance stays.
  - itl4 = 25 and 50 on the first 200 ns: the same 959 accepted and 228 rejected points as itl4 = 10, so no
    step is rejected for want of Newton iterations; the rejections come from the truncation error.
  - a 5 ns largest step on the first 200 ns: 6% fewer points; it would move the figures, for at most the
    hold's 7.5%.
  - the inputs changed on the clock's falling edge instead of 5 ns before the rising edge, so that their
    edges share the clock's breakpoints, on the first 200 ns: 917 accepted points against 959 and 1% fewer
    iterations, so the input edges are not where the time goes.
- Tried on the wake deck (copies of the CI run's tt, ss_cold and fs_hot folders, 2026-12-25): a 1 ns largest
  step in place of 0.2 ns took as long (14.3 to 15.3 min, three at a time) and moved pulse_mv (361.634
  against 361.805 at tt) and wl_wake_mv (2.835 against 2.817 at fs_hot): its steps are set by reltol 1e-4,
  not by the largest step. Dropped. Gear at its default reltol (1e-3) now runs through at those three corners
  in about 8.2 min, 1.75 times faster, but wl_wake_mv moves from 3.751 to 3.324 mV at tt (pulse_mv 361.8 to
  359.7): dropped, the deck keeps reltol 1e-4. ngspice does not take a new `option reltol` on `resume` (a
  small RC deck: the same 461 points either way), so the tighter tolerance cannot be kept to the power-up
  alone.
- Done (2026-12-25): each operating point of the write-margin search and of the model's write deck starts
  from a rail-level first guess (the note "Write-margin bench: 48 s a sample"); write_margin 74.2
  core-minutes against 123.6, every margin the same.
- The CI run of 2026-12-25 on a clean clone of e8eebcd (8 cores, SIGNOFF PASS for both configurations) took
  80 min and 541.3 core-minutes: march_cb 276.6, write_margin 103.9, wake 80.4, model 20.9, march_aid 19.7.
  Its march and wake decks were those of the run of b23c675 (467.5 core-minutes), and every march run took
  about 1.27 times as long (tt 37.6 min against 29.6 in the run of 2daf23d), so the machine ran slower; every
  row's worst figure came out as before.
- The next CI run (clean clone of 1ae34ed, 2026-12-25, SIGNOFF PASS for both) took 72 min and 492.2
  core-minutes: march_cb 253.9 (tt 34.2 min), write_margin 96.1, wake 66.9; every row's text in its report
  is the same as in the run of e8eebcd.
- Status: signoff/pending (signoff_time).

## Routed sequencer: an open output and the hold repair (2026-12-24)
- Failed: the first reader of the routed netlist (`tools/seq_netlist.py --routed` on the flow's 6_final.v)
  stopped at clkload0, the clock tree's dummy-load inverter, whose output the flow leaves open; Yosys's
  opt_clean would instead drop that cell and its load on the clock tree.
- Fix: no cleaning pass; an open output gets a node of its own, with the pin's direction from the Liberty.
  Tested in tests/test_seq_netlist.py on tests/cases/seq_routed.v.
- Also seen: with inputs that may change at the clock edge (minimum input delay 0), the fast corner needs 42
  dlygate4sd3_1 against the clock tree's latency, so the routed sequencer has 158 cells against the 54 of
  the synthesised one (`signoff sim signoff/blarik.toml seq_flow --corner tt`, 2026-12-24). The gate-level
  decks now take the routed netlist; the retention current at ff_hot moved from 477.4 nA to 478.6 nA
  (`signoff sim signoff/blarik.toml retention --corner ff_hot`, 2026-12-24).

## Model bench: forcing source, device currents and the sense output (2026-12-24)
- Failed: the first column deck of the model bench started every transient from RBL = 0 V ("vf: dc value used
  for op"), because the capacitance loop left the forcing source at its last level. Fix: set it back to vdd
  after the loop.
- Failed: the device currents on RBL missed the forcing source's current by 21.8 uA, because PSP gives ids as
  a magnitude whichever way the current flows. Fix: the direction follows the device type (PMOS on RBL feed
  it, stacks drain it); the deck checks the sum against the source.
- Failed: with the keeper's switch gate tied low (a trial fault), the bench took VSS for the sense output.
  Fix: the sense output is the gate of the NMOS that RBL drives.
- Failed: the trip point was interpolated between two 10 mV steps. Fix: a second sweep at steps of vdd/1000;
  V_M stayed at 422.0 and 421.9 mV on the two tt samples.
- Failed: a first fault candidate (the keeper's long device at 0.2u) moved the model's error to only 3.4 % at
  tt. The planted fault takes the minimum length, 0.13u, which gives 17.4 % and 52.5 % at sf_cold.
- Shown by: `signoff sim signoff/blarik.toml model --corner CORNER` at the five corners, 2026-12-24:
  read_access_err_pct 4.40 and 4.27 % at tt, 5.69 % worst at ss_cold, 56 to 68 s of CPU a run.
- Also: the cell and periphery leakage fits of the form I0 exp(V/V_d) exp((T - T0)/T_s) miss by up to 22 %
  (cells) and 49 % (periphery) over -20 to 85 C and 0.45 to 0.8 V; the periphery's dependence on supply
  changes with temperature. doc/retention_sweep.md compares the fit with transistor runs.

## Unselected wordline 91.1 mV at ss_cold, 0.8 V (2026-12-24)
- Failed: march_cb at ss_cold, 0.8 V printed wl_glitch_mv = 91.0646 against 80 mV in both CI sign-off runs of
  2026-12-24; tt, ff_hot and sf_cold gave 20.3 to 22.5 mV. The sign-off listed the row as an error because
  the fs_hot run stops, which hid this miss until the run logs were read.
- Cause, from a rerun of the CI run's ss_cold deck that also wrote its waveforms (ngspice by hand on a copy of
  the run folder, 2026-12-24, again 91.06 mV and 512 bits): the highest line was RWL15 at 2214.2 ns, 4.2 ns
  after the rising edge that ended its own read. At ss_cold the read row's RWL falls through 50% about 3 ns
  after that edge and below 10% of VDD 4.2 to 4.7 ns after it, while the measure's window for a row's own
  cycle ends 4 ns after the edge. So the measure took the tail of the row's own wordline for a glitch, as in
  the note of 2026-12-23 above, with a window that is too short at the slow corner.
- Fix: tools/march.py keeps each row's window open past the edge that ends its cycle while the row's own
  line is still above 10% of VDD at that edge, until that line is back at rest (below 2% of VDD), for at
  least 4 ns and at most half a period, so a line that is slower still or stuck counts. Ending the window at
  10% instead left the tail just under the threshold in the figure: the saved waveforms gave 78.8 mV, all of
  it own tails. With the 2% rest level they give 18.1 mV on WWL7, a real coupling glitch during the write
  of row 2. The own lines reach 2% 1.8 to 4.7 ns after their edge.
- Shown by: `signoff sim signoff/blarik.toml march_cb --corner ss_cold --at vdd=0.8` (2026-12-25):
  wl_glitch_mv = 18.0979, 512 bits, wwl_data_gap_ns = 1.307, wake_bits = 16; the same at tt gave 20.3046 mV
  and 3.718 ns, as before the change.

## Idle hold with the clock running did not finish (2026-12-24)
- Failed: `make idle_hold`, the clock-running case (20 us of the whole memory, 1000 clock cycles, ff_hot,
  0.8 V), was stopped after two hours of wall time and 67 min of CPU on a machine shared with other runs, and
  gave no value.
- Fix: none to the circuit; the case was run again alone on a core, `signoff sim signoff/blarik.toml
  idle_hold --corner ff_hot --at clock=1 --at vdd=0.8` (2026-12-25), and took 101 min: 256 cells held, 32 of
  32 bits read back, lowest VDDC 799.8 mV (doc/idle_hold.md). That run used the write assist before its
  restore stage was rebuilt (the note "Restore lead under 1 ns at -20 C, 1.2 V"). The assist stays at rest
  through an idle hold, but the case was not run again on the new stage.

## The clock gate's enable latch can resolve late when ISO falls near CLK's rising edge (2026-12-25, fixed 2026-12-26)
- Found: the gate's set input is NOR(CLK, ISO), so ISO falling a few hundred picoseconds before CLK rises
  gives the set-reset latch a pulse too short to set it cleanly.
- Measured on a hand-run deck of the four gates of cells/blarik.spice alone (CLK, ISO and RET through kit
  buf_2 cells from 150 ps sources, GCLK loaded by two buf_4 inputs, as the routed sequencer's clock pin, and
  10 fF; ISO's fall swept against CLK's second rising edge; not a project bench), 2026-12-25:
  - tt, 27 C, 0.8 V: ISO 400 to 270 ps ahead of CLK's edge: GCLK rises 0.52 to 0.94 ns after CLK; 260 ps or
    less: the edge is skipped cleanly and GCLK starts at the next edge (the 10 ps between were not swept).
  - ss, -20 C, 0.8 V: 600 to 440 ps ahead: 0.98 to 2.61 ns late; 438, 436 and 434 ps: 3.02, 3.73 and
    5.24 ns late (GCLK 5.25 ns wide against a 10 ns high phase); 432 ps: the latch's output crosses half
    supply only 2.56 ns after CLK and GCLK never reaches it; 430 ps or less: skipped cleanly.
  - ff, 85 C, 0.8 V: 400 to 200 ps ahead: 0.24 to 0.39 ns late (the sweep stopped at 200 ps).
- Consequence: within a window of a few picoseconds of ISO's release, the sequencer's flip-flops can see a
  clock pulse of any width, down to a runt, on the wake edge.
- Fix planned: take ISO's release through CLK's falling edge (a flip-flop on the always-on supply) before it
  reaches the gate, so that the latch is set only in the middle of a low phase; it costs up to one cycle of
  t_wake and changes the top cell, so every whole-circuit run must be made again.
- Status: fixed by the clock gate of 2026-12-26, which re-arms only at a falling edge of CLK (the note "RET
  against the access in flight"). `make ret_edge`'s release runs moved RET's first fall from 0.5 to 19.5 ns
  in 1 ns steps across a clock period at ss_cold (gate_race, 2026-12-26): every first gated pulse was whole,
  10.20 to 10.21 ns wide and 0.85 to 0.86 ns after its CLK edge (doc/ret_edge.md). Steps finer than 1 ns
  around CLK's falling edge, where the re-arm now meets ISO's release, were not run.


## RET against the access in flight (2026-12-26)
- Failed: two whole-circuit decks written by tools/march.py, with the sequencer in the kit's cells
  (benches/ret_read.sp, benches/ret_write.sp), run on the previous circuit (a worktree of 067194f with
  these decks) at ss_cold:
  - `signoff sim signoff/blarik.toml ret_read --corner ss_cold --at tpulse=1,4,8`: a read of row 6 (0x3C5A)
    whose edge RET follows by 1 ns, for 1, 4 or 8 ns, returned 0xFFFF with RDY high 2 ns after the next
    edge (read_bits 8), and RDY was still high 79 ns after RET (rdy_end 1): ISO never rose. Every cell
    kept its word.
  - `signoff sim signoff/blarik.toml ret_write --corner ss_cold --at tret=0.15,0.3,0.575,0.595,0.6`: with
    RET 0.3 ns after the edge of a write of 0xEDCB to row 5, row 5 kept its old word; at 0.575, 0.595 and
    0.6 ns it took the whole new word; every other row kept its word. The 0.15 ns run stopped at 83.7 ns
    (timestep too small).
- Cause: RET acted at once on the access in flight. The old gate's enable latch fell one NOR delay after
  RET and cut GCLK to a pulse of any width, which the flip-flops captured in part. A RET pulse shorter than
  the entry delay never reached the controller's latch, so nothing reset the sequencer. RET itself held the
  read precharge off and blocked the read wordline.
- Fix, in three parts:
  - A clock gate of its own, cells/clkgate.spice. REQ holds RET until ISO has risen, so any RET pulse ends
    in a whole retention cycle. An arbiter (two cross-coupled NANDs with a metastability filter) decides
    between CLK's rising edge and the stop request, and a pulse that has started ends with CLK's fall, or
    tmin after its rise if CLK stays high. The gate is re-armed only at a falling edge of CLK after a
    high phase with RET, REQ and ISO low, which is the fix that clock_gate_iso_release planned.
  - The core's RET inputs (the read peripheries and the decoder's read enable) follow ISO through the top
    cell's buffer, so the read in flight runs its clock-low half.
  - The controller's entry delay charges through 0.15u/4.5u PMOS in place of 0.6u, so ISO rises after the
    sample point of a read registered just before RET (6.9 to 16.0 ns after RET before), and each of its
    senses snaps through a feedback PMOS (below).
- The pwrctl bench's retention moved 60 ns later for the longer entry, and its second controller sits on a
  supply of its own at vret from the start: after VDD falls from 0.8 V the entry delay's nodes follow it
  through their long PMOS for microseconds at ss_cold, and the bench's two current windows never agreed.
- Stopped and wrong transients as ISO rose, with the charging PMOS at 4u and plain senses:
  - With a 1 ns largest step the RET decks stopped (timestep too small): the read at tt (145.1 ns) and at
    ff_hot (130.5 ns), the write at ff_hot (109.1 ns). Saved waveforms of the ff_hot write showed only the
    entry delay's last node moving at the stop, its sense halfway down. Two inverters between the sense
    and the latch did not help. With a 0.2 ns largest step the same decks ran through (hand-run copies of
    the tt read and ff_hot write folders), and the RET decks keep 0.2 ns, as the wake deck does.
  - The CI run of 770e47e stopped the checkerboard at fs_hot as ISO rose, at 1.2 V (508.2 ns) and 0.8 V
    (536.5 ns), and `make ret_window` stopped at ff_hot as ISO rose at -1.5, 1.5 and 8 ns. At 9.5 ns it
    ran through but 24 cells of rows 1, 4, 7 and 13 fell from 1 to 0 within 0.3 ns as ISO rose, with every
    WWL and HFLT under 10 mV (saved waveforms of a hand rerun): the solver had jumped to a wrong state over
    a long step. Every case followed a sense that tracked its slow node through its gain region for
    nanoseconds.
  - Fix: a 0.15u PMOS from VDD to each entry node, gated by its sense, lifts the node once the sense
    starts to fall, about 20 times the charging current, so the sense snaps; the clear NMOS overpowers it.
    The two inverters were dropped. With it the fs_hot marches ran past the ISO rise (hand runs of the
    deck to 620 ns at 0.8 V and 1.2 V), the ret_write deck at ff_hot ran through with a 1 ns step, and
    `signoff sim signoff/blarik.toml ret_window --corner ff_hot --at tret=-1.5,9.5,8` kept every bit
    (2026-12-26). The run at tret = 1 ns still stopped 13 ns after the write's edge, 3 ns into the write
    pulse, the stop of the note "Timestep too small at fast edges inside the write assist", whose cause is
    still not known.
  - The feedback took 7 % off the delay (ff_hot 40.1 to 37.2 ns), so the charging PMOS went from 4u to
    4.5u: 28 ns at ff -20 C 1.2 V, 76 ns at ss -20 C 0.8 V and 96 ns at ss 85 C 0.8 V (the controller
    alone, hand-run deck, 2026-12-26).
  - The CI run of 2009e5a (4.5u) stopped the checkerboard at fs_hot, 1.2 V at 511.3 ns again, before ISO
    rose. Saved waveforms of a hand rerun of its folder to 512 ns: the last sense had fallen only from
    1.2 V to 0.85 V in 10 ns (the feedback PMOS is weakest at fs), and in the last accepted step (0.24 ns)
    cells of column 15 fell halfway, with their read-stack nodes at -0.22 V and nothing else moving: the
    solver had again jumped to a wrong state. Hand runs of the same folder to 640 ns: bypass off stopped at
    the same point; a 0.2 ns largest step for the whole run, the same from 5 ns before RET to 175 ns after it,
    and the charging PMOS back at 4u each ran through.
  - Fix (solver): the checkerboard and the RET-window decks take no step over 0.2 ns from RET's rise to
    the end of the supply's fall, by an unloaded source with a corner every 0.2 ns (tools/march.py,
    `fine`); the accesses keep their 1 ns step. With it the checkerboard ran through at tt, ss_cold,
    sf_cold, fs_hot and ff_hot at 0.8 V and ff_hot at 1.2 V, with the same figures at tt (wl_glitch_mv
    20.3516, wwl_data_gap_ns 4.224) and ff_hot, 1.2 V (34.5751, 6.8857) as the deck of the CI run of
    2009e5a run by hand from its folders (`signoff sim signoff/blarik.toml march_cb --corner C --at vdd=V`,
    2026-12-26). At fs_hot, 1.2 V it stopped instead at 1783.5 ns, 3.5 ns into the clock-low half of a
    write of the second pass: the stop of the note "Timestep too small at fast edges inside the write
    assist".
  - The checkerboard deck now also takes no step over 0.2 ns in the first 6 ns of each write's clock-low
    half. A hand run of the fs_hot, 1.2 V folder with both windows ran through: 512 bits, wake_bits 16,
    wl_glitch_mv 31.75, wwl_data_gap_ns 6.638. Against the deck with the entry window alone, the figures
    moved by less than a tenth of their distance to the limit and no verdict changed (`signoff sim
    signoff/blarik.toml march_cb --corner C --at vdd=V`, 2026-12-26): tt, 0.8 V wl_glitch_mv 20.35 to
    20.90 and wwl_data_gap_ns 4.224 to 4.273; ss_cold, 0.8 V 18.00 to 18.26 and 2.036 to 2.128 (the gap's
    tenth is 0.104 ns); sf_cold 22.54 to 22.88 and 3.932 to 3.987; fs_hot, 0.8 V 19.04 to 19.55 and 4.226
    to 4.263; ff_hot, 0.8 V 22.61 to 24.53 and 5.409 to 5.428; ff_hot, 1.2 V 34.58 to 34.81 and 6.886 to 6.887. Every run read 512
    bits and 16 after the wake. The cause of the stops is still not known.
  - The windows cost time: march_cb took 368.6 core-minutes in the CI run of 5da19c2 against 222.2 in that
    of 2009e5a, on a machine about a quarter slower. Tried: the source's corners 0.5 ns apart in place of
    0.2 ns (ngspice cuts the first step after each corner to a tenth of the spacing). The seven points ran
    through with 512 bits and 16 after the wake, but took 47 to 59 min each with seven running at once
    (`signoff sim signoff/blarik.toml march_cb --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --at vdd=0.8` and
    `... --corner ff_hot,fs_hot --at vdd=1.2` on a copy, 2026-12-26), not clearly less than before, so the
    decks keep 0.2 ns.
- The same CI run failed read_access_mismatch: the operating point of draws 9 and 17 at ss_cold failed
  (gmin and source stepping, then the transient start, with a kit buffer's node named). The draws moved
  with the controller's new devices, which the deck includes. A .nodeset of the controller's nodes cleared
  9 and 17 but draws 6 and 15 failed instead; 1 Tohm from each node to ground cleared every draw at ss_cold
  but draw 10 at tt failed; ngspice's own sparse solver in place of KLU cleared draw 10 but draw 6 failed
  again. Both together cleared all 40 draws at ss_cold and tt: 4.859 ns worst at ss_cold (sample 9) and
  3.910 ns nominal (3.910 ns before), 2.032 ns nominal at tt (2.032 ns before)
  (`signoff sim signoff/blarik.toml read_access --corner ss_cold,tt --samples 20 --at vdd=0.8`, and the
  nominal tt deck by hand without the two settings, 2026-12-26).
- The CI run of 5da19c2 failed read_access in turn: with the sparse solver and the shunts the operating point
  ran to NaN at sf_cold, in the nominal deck and 4 of 20 draws (`signoff sim signoff/blarik.toml read_access
  --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8`, 2026-12-26); in hand runs of its folders without
  the shunts the sparse solver failed the nominal deck and draw 11, KLU draw 11. Replacing the controller by
  an ideal switch let it converge, though with RET low its state is unique. Fix: the deck starts the
  controller in that state by .ic (entry delay clear, wake delay run out, latch reset, switch on), back on
  KLU. Hand runs of the signoff folders with it gave a time at all 45 tried: sf_cold and ss_cold nominal and
  20 draws each, tt nominal and draw 10, ff_hot and fs_hot nominal, with the figures of the passing runs
  unchanged. The sign-off's own runs of the deck then gave a time at the five corners and all 20 draws at
  ss_cold: 3.910 ns nominal and 4.859 ns worst (draw 9) at ss_cold, 2.460 ns at sf_cold, 2.032 ns at tt
  (`signoff sim signoff/blarik.toml read_access --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8
  --samples 0` and `... read_access --corner ss_cold --at vdd=0.8`, 2026-12-26).
- Shown by (2026-12-26, `signoff sim signoff/blarik.toml ret_read --corner ss_cold,ff_hot --at
  tpulse=1,4,8` and `... ret_write --corner ss_cold,ff_hot --at tret=0,0.3,1`): every read returned
  16 of 16 bits with RDY high, ISO rose (100.0 % and 100.3 % of VDD) and every cell kept its word; every
  write was taken whole with the other 240 bits kept.
- doc/crossings.md is the record of one `make crossings` run (2026-12-26) on the circuit of f3f6f68: the
  clock gate as now, the controller before its feedback PMOS, at 4u. Its ISO delay, 25.7 ns at ff -20 C
  1.2 V to 85.4 ns at ss 85 C 0.8 V, is that controller's. The current one, at the same 20 points, gave
  27.9 ns (ff -20 C 1.2 V) to 96.2 ns (ss 85 C 0.8 V), with the switch opening 0.93 to 5.11 ns after ISO
  and every pwrctl row met (`signoff sim signoff/blarik.toml pwrctl --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
  --at temp=-20,85 --at vdd=0.8,1.2`, 2026-12-26). The other crossings were not run again.
- The fine sweep: one whole-circuit RET run takes 11 to 15 min (ss_cold, gear at reltol 1e-4, 0.2 ns
  largest step), so the 402 runs of a 5 ps sweep over the nanosecond after the edge at two corners would
  take about 90 core-hours. The sweep runs instead at the top cell with the core replaced by its input
  loads (gate_race, `make ret_edge`, doc/ret_edge.md), where the sequencer's registered row and word and its
  WWLEN show whether an access was taken whole; the whole circuit runs at 0, 0.3 and 1 ns in the sign-off.
  A gate_race run takes about 2.3 min alone at ss_cold, so the top-cell sweep is also long: 5 ps steps at
  ss_cold only, where the race was found and the gate is slowest, and 50 ps steps at ff_hot.
  The ss_cold part of `make ret_edge` ran on 2026-12-26: 221 runs, none failed; RET 0.8 ns or more before the
  edge took no access, and from 0.75 ns before it to 1 ns after it (5 ps steps from 0) every write was taken
  whole, its GCLK pulse at least 9.33 ns wide and at most 1.76 ns late (doc/ret_edge.md). Its release runs at
  ss_cold ran too (the note on the enable latch). So did its held-clock runs at the five corners: each write
  taken whole, the pulse cut 16.9 to 24.9 ns after its edge. Its ff_hot steps were started but not finished in
  that session; the sign-off's whole-circuit rows cover ff_hot at 0, 0.3 and 1 ns, and a hand run of gate_race
  at ff_hot in 0.1 ns steps from -1 to -0.1 ns took the edge only at -0.1 ns.
  `make ret_edge` then ran whole on this circuit (2026-12-27; gate_race is unchanged, at reltol 1e-4), so
  doc/ret_edge.md now has its ff_hot steps too: RET 0.2 ns or more before the edge took no access, and from
  0.15 ns before it to 1 ns after it (50 ps steps) every write was taken whole, its GCLK pulse at least 10.03 ns
  wide and at most 0.139 ns late. The ss_cold, held-clock and release runs gave the figures of 2026-12-26; 267
  runs, none failed.

## Sign-off over the CI's two hours (2026-12-27)
- Failed: the project's CI run of the circuit above ran out of its 120 min. The blarik sign-off's spec check
  alone took 6978 s (41 of 41 rows met), and the planted faults were still running when the run was stopped.
  The local CI run of c095b02 had taken 115 min and 807.9 core-minutes.
- Cause: the marches' 0.2 ns windows (march_cb 380.9 core-minutes, against 222.2 without them in the run of
  2009e5a), the wake and RET decks at gear with reltol 1e-4 (wake 94.5, ret_read 80.2, ret_write 61.8), and
  the order of the runs: the sign-off starts the locked rows' runs first and the project's rows after them, in
  the order of the rows, so the long RET and wake runs started last.
- Fix 1: the checkerboard takes its 0.2 ns windows only where vdd is above 1 V (tools/march.py, `fine_vdd`),
  that is in the two 1.2 V runs, where the stops were. At 0.8 V it ran through at the five corners without
  them, 512 bits and 16 after the wake each, in 33.4 to 36.0 min with nine runs on the machine, against 51.4
  min with the windows at ss_cold in the CI run of c095b02 (`signoff sim signoff/blarik.toml march_cb --corner
  tt,ss_cold,sf_cold,fs_hot,ff_hot --at vdd=0.8`, 2026-12-27). Its figures are those of the deck of 2009e5a:
  tt wl_glitch_mv 20.352 and wwl_data_gap_ns 4.224 (20.90 and 4.273 with the windows), ss_cold 18.002 and
  2.036 (18.26 and 2.128; a tenth of the gap's distance to its limit is 0.11 ns), sf_cold 22.538 and 3.932,
  fs_hot 19.045 and 4.226, ff_hot 22.605 and 5.409: no verdict changed, and each moved by less than a tenth of
  its distance to the limit.
- Fix 2: the wake and RET decks run gear at its own reltol, 1e-3; the top-cell race deck keeps 1e-4.
  - wake, 64 bits at all five corners; wl_wake_mv 4.256 at tt (4.980 with reltol 1e-4, same day) and 5.442 at
    fs_hot, its worst corner (6.13 in the CI run of c095b02); about 7 min a run against 17.3 min for the old
    deck at tt (`signoff sim signoff/blarik.toml wake --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8`
    and the same with the old deck at tt, 2026-12-27). The stop at reltol 1e-3 that the deck writer's comment
    recorded (at tt, on an earlier form of the deck) did not come back.
  - ret_read at ss_cold and ff_hot, tpulse 1, 4 and 8: every read returned row 6's word with RDY high, ISO
    rose to 100.08 to 100.71 % of VDD (100.0 and 100.3 % with reltol 1e-4) and all 256 bits were kept; 6.5 to
    8.7 min a run, against 13.4 min on average in the CI run of c095b02. ret_write at tret 0, 0.3 and 1: each
    write taken whole, 240 bits kept; 4.1 to 6.5 min a run, against 10.3 min on average there (`signoff sim
    signoff/blarik.toml ret_read --corner ss_cold,ff_hot --at tpulse=1,4,8` and `... ret_write --corner
    ss_cold,ff_hot --at tret=0,0.3,1`, 2026-12-27).
- Found on the way: the RET read deck counted a bit only where Q measured at least 0 V, meant to leave out a
  failed measure. At ss_cold, tpulse 4, the eight low bits of row 6's word (0x3C5A, all sixteen right) read
  -2.1 nV, so read_bits printed 8. A failed measure leaves -1 V, so the deck now counts a bit where Q is above
  -0.5 V; with reltol 1e-4 the low bits had rested just above 0 V.
- Fix 3: the project's rows with long runs of their own come first in signoff/blarik.toml (the RET rows, then
  the wake and controller rows), so the short runs fill the cores at the end.
- Shown by: the CI run of a779861 on a clean clone (8 cores, 2026-12-27) ended SIGNOFF PASS for both
  configurations, 41 of 41 rows and the three planted faults, in 64 min and 466.9 core-minutes: march_cb 234.0
  (29.2 to 31.5 min a run at 0.8 V, 41.2 and 44.0 min at 1.2 V), write_margin 72.6, ret_read 36.1, wake 32.8,
  ret_write 28.5. The blarik spec check took 3461 s. Every row's worst figure is that of the CI run of
  c095b02, to the README's precision, except those of the decks changed here: wl_glitch 22.6 mV (24.5),
  wwl_data_gap 2.04 ns (2.13), wl_wake_mv 5.44 mV (6.13), ret_pulse_cycle 100.08 % (100.3). This machine ran
  faster than the one of c095b02: write_margin's unchanged deck took 72.6 core-minutes against 101.0. The
  sign-off is still over the 180 core-minutes of a two-core machine (signoff/pending, signoff_time).
- The CI run of dbc3ed2 (clean clone, 2026-12-27, its first 25 min sharing the machine with the last runs of
  `make ret_edge`) also ended SIGNOFF PASS for both, with 166 tests, in 83 min and 609.3 core-minutes; its
  blarik spec check took 4523 s.

## The clock gate cut late decisions short at its balance point (2026-12-27)

- What failed: with RET a few femtoseconds from the arbiter's balance point against CLK's rising edge, the
  clock gate passed runts and pulses of any width; the gate-alone deck below gave a pulse of 0.69 V peak, 0.54
  ns wide, 10.46 ns after CLK at ss_cold. The gate_balance bench on the clock gate of 5a2c992 (RET bisected to
  within 0.5 fs, the sequencer in the kit's cells on GCLK; `signoff sim signoff/blarik.toml gate_balance
  --corner ss_cold --at thigh=10` in a worktree of 5a2c992 with this bench, 2026-12-27): every run gave GCLK
  absent or above 90 % and the sequencer took each write whole or not at all, but near the balance point, 0.695
  ns before the edge, GCLK rose 10.17 ns after CLK, as CLK fell, and was above 90 % for only 0.653 ns:
  bal_width_ns 0.653 against the row's 1 ns, so gate_balance_width fails there. The outcome flipped between RET
  694.649 and 694.656 ps before the edge, and the run on the untaken side gave a 38 mV bump on GCLK.
- Cause: x1 = NAND3(CLK, /cut, x2) granted the edge only while CLK was high, so a decision that came after
  CLK's fall was cut to whatever was left of the high phase. At ss -20 C, 0.8 V the NAND pair balanced near 0.4
  V, where the kit's NMOS carry about 20 nA/um (0.022 uA for 1 um at 0.4 V, against 6.4 uA at 0.6 V, an
  operating point of one device at ss_cold, 2026-12-27), so it regenerated at about 1 ns for each factor of e,
  and decisions came as late as CLK's fall at 10 ns.
- Attempt 1, the request held alone: x1 = NAND3(CLK + h, /cut, x2), with h = MAJ(CLK, a, h) and a = NOR(g2,
  GCLK delayed). No pulse was cut, but with CLK low the pair regenerated at about 3 ns for each factor of e,
  and near the balance GCLK came 11 to 17 ns late, then at CLK's next rising edge, 22 ns late (a deck of the
  gate alone, CLK and RET through buf_4, 15 fF on GCLK, 5 ps steps, run while designing and not kept).
- Attempt 2, the fix: two PMOS in series on each node, on only while both requests are up and neither side has
  won, lift the balance to 0.5 to 0.6 V, where the NMOS conduct: the same deck gave GCLK at most 1.80 ns late,
  rising about 0.02 ns later for each halving of RET's distance to the balance.
- On the way: x1's pull-up first had CLK on the supply side and h in series, and GCLK fell 2.45 ns after CLK at
  ss_cold (1.18 ns before); with a beside h, 1.72 ns; with h and a in parallel on the supply side and CLK next
  to x1, 1.39 ns, and it rises 1.04 ns after CLK (0.94 ns before), all in the gate-alone deck with RET held
  low. In the gate_balance bench, with RET after the edge, GCLK rises 0.94 ns after CLK at ss_cold (0.84 ns on
  the earlier gate).
- rearm now waits for h to clear, so that the stop is released only after the hold has let go.
- Shown by: gate_balance at ss_cold and ff_hot (`signoff sim signoff/blarik.toml gate_balance --corner
  ss_cold,ff_hot --at thigh=10`, 2026-12-27): 24 runs each, no runt, no mixed write, the arbiter decided in
  every run, last interval 0.48 fs; at ss_cold the balance point 0.599 ns before the edge, the narrowest pulse
  7.56 ns above 90 %, the latest 3.44 ns after CLK (0.94 ns with RET after the edge); at ff_hot 0.099 ns, 9.74
  ns and 0.40 ns (0.14 ns). The lateness grew from 1.66 ns 36 ps from the balance point to 2.54 ns 0.3 ps from
  it and then stayed at 3.44 ns: about 0.2 ns for each factor of e in this deck with its 20 ps steps; the
  gate-alone deck with 5 ps steps gave at most 1.80 ns. With CLK high for only 1.5 ns at the edge under test
  (`--corner ss_cold --at thigh=1.5`), where a late edge is granted after CLK has fallen: 24 runs, every pulse
  whole and at least 1.95 ns wide, the latest 4.54 ns after CLK, each write whole or not taken.
- The kit flip-flop's narrowest clock pulse, which the width row is held to: 0.421 ns, taking a 1 and a 0 and
  settled 2.5 ns after the edge (`signoff sim signoff/blarik.toml flop_pulse --corner ss_cold`, 2026-12-27).
- Not run again on this gate: `make ret_edge` (doc/ret_edge.md, about 11 core-hours), `make crossings`
  (doc/crossings.md) and `make ret_window` (doc/ret_window.md); each was made on the earlier gate.
- Shown by the CI run of 9b7a4e7 on a clean clone (8 cores, 2026-12-27, its first 35 min sharing the machine
  with the four design runs above): SIGNOFF PASS for both configurations, 47 of 47 rows and the three planted
  faults, 166 tests, in 85 min and 600.7 core-minutes (gate_balance 52.7 for its two bisections, flop_pulse
  0.4). The balance rows gave the figures above, to the digit. Against the CI run of a779861, the rows that the
  clock gate reaches moved by less than a tenth of their distance to the limit: retention current 6.65 nA at
  tt (5.65) and 492 nA at ff_hot (485), the glitch 23.5 mV at 0.8 V (22.6) and 35.9 mV at 1.2 V (34.8), the
  WWL-to-data gap 1.99 ns at 0.8 V (2.04) and 6.61 ns at 1.2 V (6.64), lines during wake 5.34 mV (5.44),
  ret_pulse_cycle 100.11 % (100.08); t_wake 55.9 and 65.9 ns as before.
- The CI run of 0ccb54c (clean clone, 8 cores, 2026-12-27, alone on the machine), on the documents above: SIGNOFF
  PASS for both, 47 of 47 rows, the three planted faults and 170 tests, every row's figure the same as in the
  run of 9b7a4e7 (the two spec tables compared), in 74 min and 513.3 core-minutes (gate_balance 51.2); the
  blarik spec check took 4072 s.
