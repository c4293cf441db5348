Design review
=============

Blarik's plan was reviewed by reading before any circuit existed (DR-1 to DR-9), once more against the
specification (R2-1 to R2-3), and its first whole circuit was measured and reviewed again (R3-1 to R3-7),
which brought the two supply domains. Each finding below names its failing case, its severity, the fix or
the reason for none, the run or test that covers it, and its status.

Severity: *high* means a wrong bit, a missed limit or a row that cannot pass; *medium* a margin or timing
lost at some corner; *low* a bench or budget fault with no effect on the silicon.

The sign-off run is ``signoff run signoff/blarik.toml`` (with ``signoff/column.toml`` for the drawn column)
in CI; its report lists every row at every corner. Runs named as ``signoff sim`` were made while designing.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 20 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - back-to-back writes: the next word reaches the write bitlines while the last write wordline is high
     - high
     - the write is self-timed in the write assist: WP ends after tw, before the next rising edge
     - march_cb ``wwl_data_gap_ns`` (rows wwl_data_gap, wwl_data_gap_high_supply) with the checkerboard
     - fixed; met at every corner at 0.8 V and 1.2 V (CI sign-off of 2026-12-25)
   * - DR-2
     - a one-bit write misses the float window: the supply collapse depends on the data
     - high
     - CLR holds both write bitlines low while the row floats, so all 16 cells collapse VDDC
     - write_margin bisects one-flip (both polarities) and all-flip writes, worst of 50 samples (row
       write_margin)
     - fixed; met at every corner
   * - DR-3
     - the float pulse rested high: VDDC of the addressed row floats in idle
     - high
     - CLR, FLT and WP are active high and rest low
     - write_margin ``flt_rest_mv`` and ``restore_lead_ns`` (rows flt_rest, restore_lead); ``make idle_hold``
       (doc/idle_hold.md)
     - fixed; flt_rest, restore_lead and restore_lead_cold_high_supply met (CI sign-off of 2026-12-25); idle
       hold passed with the clock stopped and running (doc/idle_hold.md)
   * - DR-4
     - the read path returned the complement of the stored bit
     - high
     - the read stack is gated by Q, the sense and latch do not invert
     - read_access and every march's ``bits_correct``
     - fixed; met at every corner
   * - DR-5
     - a running clock in retention, and a sequencer outside the measured supply
     - high
     - the clock gate stops the clock at RET; the sequencer, in the kit's cells, sits on VDDP
     - retention bench with the clock stopped and running (rows retention_current_typ, retention_current_max)
     - fixed; met at every corner
   * - DR-6
     - RET during a write's float leaves the row neither old nor new
     - high
     - a started pulse completes; the assist and the write drivers are blocked by ISO, not RET (R3-2)
     - ``make ret_window`` (doc/ret_window.md); rows ret_edge_write, ret_edge_kept
     - fixed; doc/ret_window.md (50 of 54 positions held, 4 gave no value) was made on the circuit of
       2026-12-24 and not run again with the clock gate of R4-1; the rows are met at ss_cold and ff_hot
   * - DR-7
     - CI time of the whole-circuit runs
     - low
     - only measured nodes saved, every edge set, retention from a settled state; see the run-time notes in
       doc/design-notes.md
     - ``.ci/run`` prints each bench's core-minutes; over budget, listed in signoff/pending (signoff_time)
     - open: 492.2 core-minutes in the last CI run of 2026-12-25 (467.5 to 541.3 in others) against 180 (signoff/pending signoff_time)
   * - DR-8
     - CI time of the write-margin mismatch runs
     - low
     - bisection by ``alter`` between transient runs, one judged cell a sample
     - write_margin run time in ``.ci/run``; listed in signoff/pending (write_margin_time) while over 10 s
     - open: 11 to 22 s a sample alone, the nominal sample at each corner (signoff/pending write_margin_time)
   * - DR-9
     - the model's read access misses 15% at the cold corners
     - medium
     - the model predicts the cells it is compared with
     - model_read_access: the model bench reads the very column it predicts, in the same run, with t_WL and
       t_sense from that column
     - fixed; 0.22 % to 5.69 % at the five corners, two samples each (``signoff sim signoff/blarik.toml model``,
       2026-12-24)

Review against the specification
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 20 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R2-1
     - RET released while CLK is high: the sequencer sees an extra edge and a parked write overwrites row 0
     - high
     - the clock gate is re-armed only at a falling edge of CLK after ISO falls; the first edge after wake
       takes no access
     - march_cb ``wake_bits`` (row wake_clock_high), march_aid ``wake_bits`` (row wake_clock_low), wake
       bench (row wake_from_off)
     - fixed; wake_clock_low, wake_from_off and wake_clock_high met (CI sign-off of 2026-12-25)
   * - R2-2
     - retention entered during a read leaves the read bitlines floating with the periphery powered
     - medium
     - first cut: RET forces the keeper on. With the two supply domains the read periphery is unpowered in
       retention and RBL rests near 0 V, which no cell sees, since the read port is decoupled; the row
       retention_from_read_rbl, which measured RBL held at 0.6 V, no longer applies and was replaced by
       retention_lines_low
     - retention bench ``wl_ret_mv``; the wake bench reads back after the periphery powers up from 0 V
     - fixed; retention_lines_low met
   * - R2-3
     - nothing makes LEN close before the precharge starts
     - medium
     - interlock in the read periphery: the local precharge gate is OR(PRE_N, LEN, RET)
     - read_access ``len_lead_ns`` with PRE_N 300 ps before LEN (row len_lead)
     - fixed; len_lead met at every corner

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 20 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R3-1
     - retention current at ff 85 C: 1043 nA against 1 uA, with the sequencer not counted
     - high
     - two supply domains: the periphery and the sequencer on VDDP, switched off by cells/pwrctl.spice;
       clamps, isolation
     - retention bench, the sequencer as the kit's cells on VDDP (rows retention_current_typ,
       retention_current_max)
     - fixed; retention_current_max met (475 nA at ff_hot)
   * - R3-2
     - RET during a write pulse: the drivers went hi-Z at RET while the pulse ran on
     - high
     - the write drivers and the assist are blocked by ISO, which rises after the longest write
     - ``make ret_window``; rows ret_edge_write, ret_edge_kept
     - fixed; doc/ret_window.md predates the clock gate of R4-1 (as DR-6)
   * - R3-3
     - a write registered just before RET was dropped
     - high
     - the clock gate ends the pulse whole, so the registered write runs its clock-low half and completes
     - rows ret_edge_write, ret_edge_kept; ``make ret_edge``; ``make ret_window``
     - fixed; doc/ret_window.md predates the clock gate of R4-1 (as DR-6)
   * - R3-4
     - the retention budget left out the always-on logic
     - medium
     - budget of 500 nA at ff 85 C and 10 nA at tt with the controller, clamps' driver, isolation and clock
       gate counted
     - retention bench
     - fixed; both retention rows met
   * - R3-5
     - no run woke the switched domain from 0 V
     - high
     - wake bench: two memories from 0 V, clock high and low, the assist's pulse latch leaning set
     - rows wake_from_off and wake_lines_low at every corner
     - fixed; wake rows met at every corner
   * - R3-6
     - the retention bench charged the IP with its own output loads
     - low
     - the bench's drivers and loads on supplies of their own (VIO, VLD)
     - benches/retention.sp, read at review
     - fixed
   * - R3-7
     - a stopped march printed a figure (384 bits) from samples past its end
     - medium
     - the end time is taken before ``linearize`` and kept; the stop at fs_hot is mended at its cause
     - tests/test_march_guard.py (a deck stopped on purpose prints no figure); march_cb at fs_hot, 0.8 V
     - fixed; march_cb at fs_hot runs through at 0.8 V and 1.2 V, with no step over 0.2 ns through the
       retention entry and each write's assist; the cause of the stop is not known (doc/design-notes.md)

Review of the whole circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 20 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R4-1 to R4-3
     - RET after an edge cut GCLK to a runt; short RET pulses read wrong words
     - high
     - arbitrated clock gate; RET held until ISO; core RET from ISO
     - rows ret_pulse_*, ret_edge_*; ``make ret_edge``
     - fixed (CI of a779861)
   * - R4-1a
     - RET at the arbiter's balance point: a late decision cut short by CLK's fall
     - high
     - edge request held until decided; contention pull-ups
     - rows gate_balance_*, flop_pulse_narrow
     - fixed (CI of 9b7a4e7)
