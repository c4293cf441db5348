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
retention, wake and RET-timing benches run its gate netlist in the kit's standard cells, as the kit's OpenROAD
flow routed it.

## Block diagram

```
 CLK RET WE RE A[3:0] D[15:0]                                       Q[15:0] RDY
  |   |   |  |    |      |                                             ^     ^
  |   |   |  |    |      |                                     +--------+-----+--+
  |   |   |  |    |      |   +-----------------------+         | isolation (VDD): |
  |   |   |  |    |      |   | pwrctl (VDD): REQ ->  |---ISO---| Q, RDY low at ISO|
  |   |   |  |    |      |   | ISO, switch VDD->VDDP |         +--------^-----^---+
  |   |   |  |    |      |   +--------^--------------+                  |     |
 +v---v---v--v----v------v------------|------------------+              |     |
 | clkgate (VDD): RET held as REQ ----+                   |<--ISO       |     |
 | until ISO; whole CLK pulses only; re-armed at its fall |              |     |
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
| pwrctl | cells/pwrctl.spice | always-on retention controller: ISO after REQ, the VDDP switch and its decoupling |
| clkgate | cells/clkgate.spice | always-on clock gate: holds RET as REQ until ISO rises; an arbiter passes each CLK pulse whole or not at all, holding the edge's request until it has decided; re-armed only at a falling edge of CLK |
| column | cells/column.spice, layout/column.py | the drawn core: 16 cells, one header, the write driver and the read periphery |
| array, core, blarik | cells/array.spice, core.spice, blarik.spice | wiring, the sequencer's buffers, the core's RET buffer (driven by ISO) and the output isolation |
| seq | rtl/seq.sv | the cycle: registers at the rising edge (write wins); wordline, sense or write drivers while the clock is low; precharge at all other times |

doc/cells.md describes each cell, doc/design_review.rst keeps the review's findings with the run that covers
each, and doc/design-notes.md the failures met on the way.

## Results

The figures below come from `signoff run signoff/blarik.toml` and `signoff run signoff/column.toml` in CI
on a clean clone (2026-12-27, 9b7a4e7, 8 cores), which ended SIGNOFF PASS for both; the CI run of 0ccb54c,
which changed only documents, gave every figure the same. Every row is judged at the five corners of the locked limits (tt, ss_cold,
ff_hot, sf_cold, fs_hot) unless it says otherwise, and the worst corner is given. "Extracted" means that the
drawn column is simulated from its extracted netlist (wiring capacitance) and the other cells from their
schematics.

| row | limit | worst | at | netlist | status |
|---|---|---|---|---|---|
| checkerboard, whole circuit, 0.8 V, 0.5 us hold at 0.6 V | 512 of 512 bits | 512 | every corner | extracted | met |
| the same march at 1.2 V | 512 of 512 bits | 512 | ff_hot, fs_hot | extracted | met |
| address-in-data | 256 of 256 bits | 256 | tt | extracted | met |
| read wordline to Q, 0.8 V | at most 8 ns | 3.91 ns | ss_cold | extracted | met |
| the same, 20 mismatch samples | at most 8 ns | 4.86 ns | ss_cold | extracted | met |
| read wordline to Q, column alone (signoff/column.toml) | at most 8 ns | 3.77 ns | ss_cold | extracted | met |
| hold SNM at 0.6 V, worst of 50 samples | at least 60 mV | 188.1 mV | sf_cold | schematic | met |
| write margin at 0.8 V, worst of 50 samples | at least 100 mV | 133.6 mV | ss_cold | schematic | met |
| retention current, 0.6 V, 27 C | at most 40 nA | 6.65 nA | tt | extracted | met |
| retention current, 0.6 V, every corner | at most 1 uA | 492 nA | ff_hot | extracted | met |
| write plus read energy, 0.8 V | at most 2 pJ | 1.80 pJ | tt | extracted | met |
| hold SNM at 0.45 V (stretch) | positive | 181.3 mV | tt | schematic | met |
| unselected wordline glitch, 0.8 V | at most 80 mV | 23.5 mV | ff_hot | extracted | met |
| the same at 1.2 V | at most 120 mV | 35.9 mV | ff_hot | extracted | met |
| WWL low to next data, 0.8 V | at least 1 ns | 1.99 ns | ss_cold | extracted | met |
| the same at 1.2 V | at least 1 ns | 6.61 ns | fs_hot | extracted | met |
| LEN before precharge | at least 0 ns | 1.35 ns | ff_hot | extracted | met |
| VDDC restored before WWL falls | at least 1 ns | 1.25 ns | fs_hot | schematic | met |
| the same at -20 C, 1.2 V | at least 1 ns | 1.24 ns | ff, -20 C | schematic | met |
| HFLT and WWL at rest between writes | at most 80 mV | 1.2 mV | tt | schematic | met |
| wake with CLK high, first edge takes no access | 16 of 16 bits | 16 | every corner | extracted | met |
| wake with CLK low, parked write not taken | 16 of 16 bits | 16 | tt | extracted | met |
| lines low in retention | at most 60 mV | 0.0005 mV | ff_hot | extracted | met |
| VDDP drop during a row write | at most 5 % | 4.97 % | ff_hot | schematic | met |
| switch off-current at 0.6 V | at most 60 nA | 35.2 nA | ff_hot | schematic | met |
| switch opens after ISO | at least 0 ns | 0.96 ns | ff_hot | schematic | met |
| ISO after RET | at least 24 ns | 41.9 ns | ff_hot | schematic | met |
| ISO falls with VDDP above 90 % | at least 90 % | 99.8 % | ff_hot | schematic | met |
| wake from 0 V, both clock phases | 64 of 64 bits | 64 | every corner | extracted | met |
| lines during wake | at most 80 mV | 5.34 mV | fs_hot | extracted | met |
| model read access against transistors (2 samples) | at most 15 % | 5.69 % | ss_cold | model, extracted | met |
| bit-failure probability at 0.6 V (stretch) | at most 1e-6 | 2e-19 | sf_cold | model | met |
| sequencer testbench: failures, cycles | 0, at least 1000 | 0, 1200 | Icarus | RTL | met |
| sequencer flow: route violations, setup, hold, derate | 0, 0 ns, 0 ns, 5 % | 0, 4.83 ns, 0.12 ns, 5 % | slow, fast | routed | met |
| DRC, LVS and the layout fault of the column | clean, match, caught | | | drawn | met |
| the write-path fault (write_wp_tap) | caught | caught | | | met |
| RET 1 ns after a read's edge for 1, 4 or 8 ns: row 6's word, RDY high, a whole retention cycle, cells kept | 16 bits, RDY high, ISO above 90 %, 256 bits | 16, high, 100.1 %, 256 | ss_cold, ff_hot | extracted | met |
| RET 0, 0.3 or 1 ns after a write's edge: the word taken whole, other rows kept | 16 bits, 240 bits | 16, 240 | ss_cold, ff_hot | extracted | met |
| RET bisected to within 0.5 fs of the clock gate's balance point (24 runs): GCLK absent or one whole pulse, its narrowest width, the write whole or not taken, the arbiter decided, the last interval | 0 runs, 1 ns, 0 runs, 0 runs, 1 fs | 0, 7.56 ns, 0, 0, 0.48 fs | ss_cold, ff_hot | schematic | met |
| the sequencer's flip-flop: narrowest clock pulse that it takes | at most 0.5 ns | 0.421 ns | ss_cold | schematic | met |

The checkerboard at fs_hot, 1.2 V, which used to stop inside a write and then as the controller's entry delay
ended, runs through with no step over 0.2 ns through the retention entry and the first 6 ns of each write's
clock-low half; the 1.2 V runs at ff_hot and fs_hot take those windows, the 0.8 V runs run through without
them (doc/design-notes.md). doc/datasheet.md is the user guide, with the timing, retention and plots.

The CI run of 0ccb54c, alone on the machine, took 74 min of wall time and 513.3 simulation core-minutes
(the sum of the run folders' times, tools/runtime.py): march_cb 230.0 (its longest run 28.6 min),
write_margin 72.9, gate_balance 51.2 (two runs), ret_read 37.5, wake 30.3, ret_write 29.3. That is above
the 180 core-minutes that a two-core machine needs, and signoff/pending says so.

## Use

The main job, the checkerboard march on the whole circuit at the typical corner (prints `bits_correct`, of
512):

    make march

The tests (the margin extractor, the model, the sequencer's netlist and synthesis, the march guard, the RET
decks' measures, the balance bench's bisection and judging, the layout rules, the sweep reports, the run-time report):

    make test

Both need the machine's `signoff` command, a tool this project needs: it runs the benches at the kit's corners
with fixed-seed mismatch and judges each figure against the locked limits (`make signoff`, which runs
`signoff run signoff/blarik.toml`; `signoff run signoff/column.toml` judges the drawn column). Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending. They also need ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD with its flow scripts ($FLOW_HOME), KLayout, Magic, Netgen and the IHP
SG13G2 kit under $PDK_ROOT. CI (.ci/run) installs the rest and runs the tests, the layout and both sign-offs.

Other targets: `make layout` (the column's GDS in build/), `make layout-rules`, `make seq` (the sequencer through
the kit's OpenROAD flow, then its routed gate netlist), `make rtl` (the sequencer compiled for d_cosim), `make benches` (the whole-circuit decks, written by
tools/march.py), `make ret_window`, `make ret_edge`, `make idle_hold`, `make crossings` and `make retention-sweep`
(sweeps recorded in doc/),
`make datasheet` (the datasheet's plots from the sign-off's run folders) and `make pending`.

## Files

- cells/: the subcircuits. layout/: the column's drawing script and its picture's. benches/: plain ngspice
  decks, one a bench (the whole-circuit ones are written by tools/march.py). rtl/: the sequencer and its
  d_cosim wrapper.
- model/: the Python model (blarik.py) and its command bench (bench.py). flow/: the sequencer's flow script and
  its settings. tests/seq/: the sequencer's cocotb testbench and its reference model.
- tools/: the margin extractor (snm.py), the retention sweep's record, the deck writer, the sequencer's netlist writer, the layout-rule check,
  the sweep reports and the run-time report. tests/: the project's tests, their inputs (tests/cases/) and the
  planted faults (tests/faults/).
- signoff/: the two configurations, the locked limits' copy and the pending list. sweeps/: the crossings'
  extra corners. doc/: the review table, the design notes, the cells' guide, the sweeps' records and the
  column's picture.
