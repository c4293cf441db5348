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

RESULTS_TABLE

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
