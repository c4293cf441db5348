# Blarik

Blarik is a 256-bit retention SRAM for a power-management chip: a 16 x 16 array of 8T cells on IHP SG13G2
(sg13_lv MOS) that keeps trim words and fault records through sleep on a 0.6 V rail, under 40 nA at 27 C.
Writes float the selected row's cell supply while the write drivers set the complementary write bitlines
(cell-supply-collapse writes), so the cell needs no beta ratio; reads go through a two-NMOS stack onto a
single-ended read bitline, so no read can disturb a cell. Access runs from 0.8 V to 1.2 V at 50 MHz, one
whole row a cycle; retention from 0.6 V; -20 to 85 C.

Circuits are hand-written SPICE subcircuits (cells/), one block a file; the sequencer is synthesisable
SystemVerilog (rtl/seq.sv) and runs inside the transistor simulations under ngspice's d_cosim with Icarus.

## Block diagram

```
 CLK RET WE RE A[3:0] D[15:0]                                     Q[15:0] RDY
  |   |   |  |    |      |                                           ^     ^
 +v---v---v--v----v------v---------------------------------------+   |     |
 | clock gate (kit static cells): enable latch set while CLK low  |   |     |
 | and RET low, cleared by RET; GCLK = CLK . en                   |   |     |
 | seq (rtl/seq.sv, d_cosim): pre_n rwlen wwlen wen len aq dq rdy-+---|-----+
 +--+------+------+-----+----+-----+------------------------------+   |
    |      |      |     |    |     |                                  |
    |      |   +--v-----|----|-----|---------------+                  |
    |      |   | wassist: WWLEN -> CLR < FLT < WP  |  (self-timed)    |
    |      |   +--+--------+---------+-------------+                  |
    |   +--v------v-----+  | WP,FLT  | CLR                             |
    |   | rowdec 2x(2:4) |<-+        |                                 |
    |   +--+----+-----+--+           |                                 |
    |      |RWL |WWL  |HFLT          |                                 |
    |   +--v----v-----v--------------v-----------------------------------+
    +-->| array: 16 x column = 16 bitcell + hdr (row k) + wdrv + rdper -> Q |
        +--------------------------------------------------------------------+
```

| cell | file | what it does |
|---|---|---|
| bitcell | cells/bitcell.spice | 8T cell: inverters on the row supply VDDC, two write access NMOS, read stack gated by Q |
| hdr | cells/hdr.spice | row header PMOS: floats VDDC while HFLT is high |
| wdrv | cells/wdrv.spice | write driver: WBL = D, WBLB = /D while WEN; both low while CLR; hi-Z otherwise or in retention |
| rdper | cells/rdper.spice | precharge (interlocked: only once LEN is low), keeper forced on by RET, skewed sense NOR2(RBL, RET), latch |
| rowdec | cells/rowdec.spice | static predecode, NAND3 row gates and inverter drivers for WWL, HFLT and RWL (RWL blocked by RET) |
| wassist | cells/wassist.spice | self-timed write pulse from WWLEN: CLR, FLT, WP active high, resting low; a started pulse completes |
| column | cells/column.spice | the drawn core: 16 cells, one header, the write driver and the read periphery |
| array, core, blarik | cells/array.spice, core.spice, blarik.spice | wiring, the clock gate and the sequencer's bridges and buffers |
| seq | rtl/seq.sv | the cycle: precharge while the clock is high, wordline and sense while it is low, write wins |

## Results

Every figure below is from a transistor-level simulation of the schematic (no layout is drawn yet), made with
`signoff sim signoff/blarik.toml BENCH --corner CORNER` on 2026-12-23; the sign-off run in CI repeats them at
every corner of the locked limits and is the one that counts. Rows not yet met or not yet built are listed in
signoff/pending, which CI prints.

| figure | limit | corner | result | source | run |
|---|---|---|---|---|---|
| checkerboard, bits correct (write at 0.8 V, 0.5 us at 0.6 V in retention, read, inverse) | 512 | tt | 512 | schematic | `signoff sim signoff/blarik.toml march_cb --corner tt`, 2026-12-23 |
| the same: row 0 after a wake with CLK high and the inputs parked on a write (wake_bits) | 16 | tt | 16 | schematic | same run |
| highest unaddressed wordline in the march (wl_glitch_mv) | 80 mV | tt | 21 mV | schematic | same run's saved wordlines, measured with the windows now in tools/march.py (docs/design-notes.md) |
| written WWL low before the next word on the bitlines (wwl_data_gap_ns) | 1 ns | tt | 4.14 ns | schematic | same run |
| address-in-data, bits correct | 256 | tt | 256 | schematic | `signoff sim signoff/blarik.toml march_aid --corner tt`, 2026-12-23 |
| the same: row 0 after a wake with CLK low and the inputs parked on a write | 16 | tt | 16 | schematic | same run |
| read wordline rise to Q, 0.8 V (t_wl_q_ns) | 8 ns | ss_cold | 2.75 ns | schematic column (not yet drawn) | `signoff sim signoff/blarik.toml read_access --corner ss_cold --samples 0`, 2026-12-23 |
| the same | 8 ns | tt | 1.36 ns | schematic column | `... read_access --corner tt` |
| LEN before the local precharge gate, PRE_N fed 300 ps early (len_lead_ns) | 0 ns | tt / ff_hot | 1.04 / 0.71 ns | schematic | read_access runs above |
| hold SNM at 0.6 V, worst of 50 samples (snm_mv) | 60 mV | tt | 221 mV | schematic | `signoff sim signoff/blarik.toml hold_snm --corner tt`, 2026-12-23 |
| the same | 60 mV | sf_cold (weakest) | 188 mV | schematic | `... hold_snm --corner sf_cold` |
| hold SNM at 0.45 V, no mismatch (stretch) | > 0 | tt | 181 mV | schematic | hold_snm run at tt |
| write margin at 0.8 V, worst of 50 samples, worst pattern (wm_mv) | 100 mV | tt | 232 mV | schematic | `signoff sim signoff/blarik.toml write_margin --corner tt`, 2026-12-23 |
| the same, no mismatch | 100 mV | ss_cold | 176 mV | schematic | `... write_margin --corner ss_cold --samples 0` |
| cell supply back before WWL falls (restore_lead_ns) | 1 ns | tt / ss_cold | 1.99 / 2.37 ns | schematic | write_margin runs above |
| retention current at 0.6 V, clock running (i_ret_na; it also counts the leakage of the bench's 17 output load buffers, which sit on VDD) | 40 nA | tt | 5.5 nA (2.4 nA with the clock stopped) | schematic | `signoff sim signoff/blarik.toml retention --corner tt`, 2026-12-23 |
| lowest read bitline in retention entered from a read of ones (rbl_ret_min_mv) | 540 mV | tt | 600 mV | schematic | same run |
| one row write plus one row read at 0.8 V (e_wr_rd_pj) | 2 pJ | tt | 1.43 pJ | schematic | `signoff sim signoff/blarik.toml energy --corner tt`, 2026-12-23 |

The CI sign-off run of 2026-12-23 (`bash .ci/run` on a clean clone, `signoff run signoff/blarik.toml`,
schematic) gave, over its corners: the checkerboard 512 of 512 at tt, ss_cold, sf_cold and ff_hot at 0.8 V and
at ff_hot and fs_hot at 1.2 V; at fs_hot at 0.8 V ngspice stopped the march at 1.426 us (timestep too small at
the clock pin), so that run gives no value (signoff/pending, docs/design-notes.md); wake_bits 16 wherever the
march finished; wl_glitch_mv 17.7 to 38.1; wwl_data_gap_ns 1.82 (ss_cold) to 7.26; read access 0.74 to 2.75 ns
(ss_cold); len_lead_ns 0.71 to 1.50; hold SNM worst of 50 from 188 mV (sf_cold) to 225 mV; write margin worst of
50 from 148 mV (ss_cold) to 330 mV (ff_hot); retention current at 0.6 V 0.61 nA (ss_cold) to 143.5 nA (fs_hot) and 1043 nA at ff_hot, over
the 1 uA limit (signoff/pending), with no value at sf_cold, where the bench had not settled. march_cb took
27.8 min at tt and 27.6 min at ss_cold with eight runs sharing the machine (DR-7's budget is 12 min); the
whole CI run took 51 minutes.

Every corner of every row: see the CI log of the latest landing (`signoff run signoff/blarik.toml`), whose
report lists each row's worst value and corner. The model's rows, the sequencer's bench and flow, the drawn
column and the planted faults are not built yet (signoff/pending).

## Use

The main job, the checkerboard march on the whole circuit at the typical corner (prints `bits_correct`, of 512):

    make march

The tests (the margin extractor, the sequencer's synthesis, the generated decks, the run-time report):

    make test

Both need the machine's `signoff` command, a tool this project needs: it runs the benches at the kit's corners
with fixed-seed mismatch and judges each figure against the locked limits (`signoff run signoff/blarik.toml`,
`make signoff`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed stands in signoff/pending. They also need ngspice with d_cosim, Icarus Verilog, Yosys and
the IHP SG13G2 kit under $PDK_ROOT. CI (.ci/run) installs the rest and runs both, then the whole sign-off.

Other targets: `make rtl` (the sequencer compiled for d_cosim), `make benches` (writes the whole-circuit decks
from tools/march.py), `make pending`.

## Files

- cells/: the subcircuits; benches/: plain ngspice decks, one a bench (march_cb, march_aid and retention are
  written by tools/march.py); rtl/: the sequencer and its d_cosim wrapper; tools/: the margin extractor
  (snm.py), the deck generator, the run-time report; tests/: the project's tests and their inputs (tests/cases/);
  signoff/: the configuration, the locked limits' copy and the pending list; docs/: the review table
  (review.md) and the design notes (design-notes.md).
