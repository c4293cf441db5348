# Blarik

Blarik is a 256-bit retention SRAM for a power-management chip. It is a 16 x 16 array of 8T cells on IHP SG13G2
(sg13_lv MOS) that keeps trim words and fault records through sleep on a 0.6 V rail, under 40 nA at 27 C. A
write floats the selected row's cell supply while the write drivers set the complementary write bitlines
(cell-supply-collapse write), so the cell needs no beta ratio. A read goes through a two-NMOS stack onto a
single-ended read bitline and cannot disturb a cell. Access runs from 0.8 V to 1.2 V at 50 MHz, one whole row
a cycle; retention from 0.6 V; -20 to 85 C.

The periphery sits on a switched supply VDDP, which the always-on retention controller turns off in retention.
Only the cells, their row headers, the controller, the wordline clamps, the output isolation and the clock gate
stay on VDD.

Circuits are hand-written SPICE subcircuits (cells/), one block a file. The column is drawn by a klayout.db
script (layout/column.py) and every whole-memory bench simulates its extracted netlist. The sequencer is
synthesisable SystemVerilog (rtl/seq.sv). The marches run it under ngspice's d_cosim with Icarus; the
retention and wake benches run its gate netlist in the kit's standard cells, synthesised by make.

## Block diagram

```
 CLK RET WE RE A[3:0] D[15:0]                                       Q[15:0] RDY
  |   |   |  |    |      |                                             ^     ^
  |   +---|--|----|------|------------+                       +--------+-----+--+
  |   |   |  |    |      |   +--------v--------------+         | isolation (VDD): |
  |   |   |  |    |      |   | pwrctl (VDD): RET ->  |---ISO---| Q, RDY low at ISO|
  |   |   |  |    |      |   | ISO, switch VDD->VDDP |         +--------^-----^---+
  |   |   |  |    |      |   +-----------------------+                  |     |
 +v---v---v--v----v------v-------------------------------+              |     |
 | clock gate (VDD): stopped at once by RET, enabled only |<--ISO       |     |
 | once CLK is low with ISO low                           |              |     |
 | seq (rtl/seq.sv, VDDP), reset by ISO:                   |              |     |
 | pre_n rwlen wwlen wen len aq dq rdy --------------------+--------------+-----+
 +--+------+------+-----+----+-----+----------------------+              |
    |      |   +--v-----|----|-----|------------------+                   |
    |      |   | wassist (VDDP): WWLEN -> CLR<FLT<WP  |  blocked by ISO   |
    |      |   +--+--------------+---------+----------+                   |
    |   +--v------v--------+     | WP,FLT  | CLR                           |
    |   | rowdec (VDDP),   |<----+         |                               |
    |   | clamps on ISO    |               |                               |
    |   +--+-----+------+--+               |                               |
    |      |RWL  |WWL   |HFLT              |                               |
    |   +--v-----v------v------------------v-------------------------------+--+
    +-->| array: 16 x column (drawn): 16 bitcell and hdr on VDD, wdrv and rdper on VDDP|
        +----------------------------------------------------------------------------+
```

| cell | file | what it does |
|---|---|---|
| bitcell | cells/bitcell.spice | 8T cell: inverters on the row supply VDDC, two write access NMOS, read stack gated by Q |
| hdr | cells/hdr.spice | row header PMOS: floats VDDC while HFLT is high |
| wdrv | cells/wdrv.spice | write driver on VDDP: WBL = D, WBLB = /D while WEN; both low while CLR; hi-Z otherwise or while ISO |
| rdper | cells/rdper.spice | read periphery on VDDP: interlocked precharge, keeper, skewed sense NOR2(RBL, RET), latch |
| rowdec | cells/rowdec.spice | decoder and wordline drivers on VDDP; NMOS clamps on ISO hold every WWL, RWL and HFLT low |
| wassist | cells/wassist.spice | self-timed write pulse on VDDP: CLR, FLT, WP active high, resting low; blocked by ISO; a started pulse completes |
| pwrctl | cells/pwrctl.spice | always-on retention controller: ISO after RET, the VDDP switch and its decoupling |
| column | cells/column.spice, layout/column.py | the drawn core: 16 cells, one header, the write driver and the read periphery |
| array, core, blarik | cells/array.spice, core.spice, blarik.spice | wiring, the clock gate, the sequencer's buffers and the output isolation |
| seq | rtl/seq.sv | the cycle: registers at the rising edge (write wins); wordline, sense or write drivers while the clock is low; precharge at all other times |

doc/cells.md describes each cell, doc/design_review.rst keeps the review's findings with the run that covers
each, and doc/design-notes.md the failures met on the way.

## Results

RESULTS_TABLE

## Use

The main job, the checkerboard march on the whole circuit at the typical corner (prints `bits_correct`, of
512):

    make march

The tests (the margin extractor, the sequencer's netlist and synthesis, the march guard, the layout rules,
the sweep reports, the run-time report):

    make test

Both need the machine's `signoff` command, a tool this project needs: it runs the benches at the kit's corners
with fixed-seed mismatch and judges each figure against the locked limits (`make signoff`, which runs
`signoff run signoff/blarik.toml`; `signoff run signoff/column.toml` judges the drawn column). Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending. They also need ngspice with d_cosim, Icarus Verilog, Yosys, KLayout, Magic, Netgen and the IHP
SG13G2 kit under $PDK_ROOT. CI (.ci/run) installs the rest and runs the tests, the layout and both sign-offs.

Other targets: `make layout` (the column's GDS in build/), `make layout-rules`, `make seq` (the sequencer's gate
netlist), `make rtl` (the sequencer compiled for d_cosim), `make benches` (the whole-circuit decks, written by
tools/march.py), `make ret_window`, `make idle_hold` and `make crossings` (sweeps recorded in doc/), and
`make pending`.

## Files

- cells/: the subcircuits. layout/: the column's drawing script and its picture's. benches/: plain ngspice
  decks, one a bench (the whole-circuit ones are written by tools/march.py). rtl/: the sequencer and its
  d_cosim wrapper.
- tools/: the margin extractor (snm.py), the deck writer, the sequencer's netlist writer, the layout-rule check,
  the sweep reports and the run-time report. tests/: the project's tests, their inputs (tests/cases/) and the
  planted faults (tests/faults/).
- signoff/: the two configurations, the locked limits' copy and the pending list. sweeps/: the crossings'
  extra corners. doc/: the review table, the design notes, the cells' guide, the sweeps' records and the
  column's picture.
