# Design review table

The plan was reviewed twice by reading, before circuits existed. This table names each finding, the run or
test that shows it fixed, and its status now. "Shown at tt" means the named run was made at the typical
corner; the sign-off run in CI repeats every bench at every corner of the locked limits, and its figures
are the ones that count (`signoff run signoff/blarik.toml`, report in build/signoff/blarik/report.json).

## First review (DR-1 to DR-9, the plan's design-review page)

| id | finding | fix in the circuit | shown by | status |
|---|---|---|---|---|
| DR-1 | next word on the bitlines while the last write wordline is high | write self-timed by the assist (cells/wassist.spice): WP ends after tw, well before the next rising edge | march_cb `wwl_data_gap_ns` >= 1 (row wwl_data_gap, both supplies), with bits_correct = 512 | CI run of 2026-12-23: 1.82 ns (ss_cold) to 7.26 ns with 512 bits wherever the march finished; fs_hot at 0.8 V stopped early (signoff/pending) |
| DR-2 | supply collapse depends on the data | CLR: both write bitlines low for tc while the row floats (cells/wdrv.spice, cells/wassist.spice) | write_margin bisects one-flip (both polarities) and all-flip patterns, prints the smallest as `wm_mv`, with `t_collapse_ns` and `tf_ns` | CI run of 2026-12-23, 50 samples a corner: worst 148 mV (ss_cold) to 330 mV (ff_hot) |
| DR-3 | float pulse active low | CLR, FLT, WP active high, resting low | write_margin `flt_rest_mv` (row flt_rest) and `restore_lead_ns` >= 1 (row restore_lead); the idle_hold run | restore lead and rest level shown; idle_hold not built yet (signoff/pending) |
| DR-4 | read path returned the complement | read stack gated by Q (cells/bitcell.spice); sense and latch non-inverting (cells/rdper.spice) | read_access reads a stored 1 (Q rises) and a stored 0 (Q stays low); march_cb bits_correct = 512 | CI run of 2026-12-23: read_access met at every corner; 512 bits wherever the march finished |
| DR-5 | running clock in retention; sequencer outside the measured supply | clock gate of the kit's static cells in cells/blarik.spice; the sequencer's buffers on VDD, bridge high level = the run's vdd | retention bench with the clock stopped and running (`i_stopped_na`, `i_running_na`, `i_ret_na`) | CI run of 2026-12-23: 2.4 nA stopped, 5.5 nA running at tt; 1043 nA at ff_hot misses 1 uA (signoff/pending); the sequencer in transistors comes with the third step |
| DR-6 | RET during a write's float | the assist's pulse latch ignores RET once set; RET only blocks a new pulse | ret_window sweep | pending: ret_window is not built yet (signoff/pending) |
| DR-7 | CI time of whole-circuit runs | .save only measured nodes, 150 ps edges, every XSPICE delay set, retention and energy from a .ic state | `.ci/run` prints march_cb's run time at tt and ss_cold from signoff's run folders | budget missed: 27.6 min at ss_cold in the CI run of 2026-12-23 (signoff/pending: march_time) |
| DR-8 | CI time of write-margin mismatch runs | bisection by alter between transient runs, no reset | one write_margin sample's time | budget 10 s missed: about 40 s a sample (signoff/pending) |
| DR-9 | the model's read access misses 15% at cold corners | the model predicts the very cells it is compared with | model_read_access | pending: the model comes with the third step |

## Second review (cases found by reading the plan and the specification)

| id | case | held for the plan? | fix | shown by | status |
|---|---|---|---|---|---|
| R2-1 | RET released while CLK is high gives the sequencer an extra edge at wake, so a stale parked write overwrites row 0 | yes: a static AND gate passes CLK's high phase as an edge when RET falls | clock gate with a set-reset enable latch, set only while CLK is low and RET low, cleared at once by RET (cells/blarik.spice); the sequencer takes no access at the first edge after wake | march_cb wakes with CLK high and the inputs parked on a write of 0x0000 to row 0, then reads row 0 (`wake_bits`, row wake_clock_high); march_aid wakes with CLK low the same way (row wake_clock_low) | CI run of 2026-12-23: 16 of 16 bits wherever the march finished (fs_hot at 0.8 V stopped early, signoff/pending); 16 at tt with CLK low |
| R2-2 | retention entered during a read leaves the read bitlines floating: the keeper is off while the sense output is high | yes: the keeper was gated by the sense output alone | the sense is NOR2(RBL, RET), which drives the keeper gate low under RET whatever RBL is; precharge stays off | retention bench enters RET in the low phase of a read of ones, every RBL discharged (`rbl_ret_min_mv`, row retention_from_read_rbl); read_access prints `rbl_ret_mv` | CI run of 2026-12-23: 598 to 600 mV at every corner |
| R2-3 | nothing makes LEN close before precharge starts; the bench measured its own edges | yes: pre_n and LEN leave the sequencer at the same edge through different buffers | interlock in the read periphery: the local precharge gate is OR(PRE_N, LEN, RET) | read_access feeds PRE_N 300 ps before LEN and measures `len_lead_ns` at the local precharge gate (row len_lead) | CI run of 2026-12-23: 0.71 (ff_hot) to 1.50 ns (ss_cold) |
