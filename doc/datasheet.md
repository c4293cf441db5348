# Blarik datasheet

Blarik is a 256-bit retention SRAM, organised as 16 words of 16 bits, for a power-management chip that must keep
trim words and fault records through sleep. It is built on IHP SG13G2 with the sg13_lv MOS devices. You access
it at 0.8 V to 1.2 V with a 50 MHz clock, one whole word a cycle, and it keeps its data on a 0.6 V rail at
5.8 nA (typical, 27 C).

The cell has eight transistors. A write floats the supply of the addressed row (VDDC) while both write bitlines
are held low, then drives the word and restores the supply, so the cell needs no beta ratio and stays at
minimum size. A read goes through a two-transistor stack onto a single-ended read bitline, so a read cannot
disturb the cell.

## Block diagram

```
 CLK RET WE RE A[3:0] D[15:0]                                   Q[15:0] RDY
  |   |    |        |                                              ^     ^
  |   +----|--------|-----------> pwrctl (VDD) --ISO--> isolation (VDD): Q, RDY low
  |   |    |        |              switch VDD -> VDDP                   ^
  v   v    v        v                                                   |
 clock gate (VDD) -> seq (VDDP) --> wassist (VDDP) --> rowdec (VDDP) ----+
                        |                                 | RWL WWL HFLT |
                        +--> wdrv, rdper (VDDP) <--> array: 16 columns of 16 cells (VDD, VDDC)
```

The periphery sits on a switched supply, VDDP. In retention the controller (pwrctl) turns VDDP off, clamps every
wordline and row-float line low, and forces Q and RDY low. Only the cells, their row headers, the controller,
the clamps, the output isolation and the clock gate stay on VDD.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 50 MHz, 50 % duty; an access is taken at its rising edge |
| RET | in, active high | retention request, asynchronous |
| WE | in, active high | write request, sampled at the rising edge of CLK |
| RE | in, active high | read request, sampled at the rising edge of CLK; WE wins if both are high |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data; low in retention |
| RDY | out | high when an access can be taken; low in retention and in the first cycle after wake |
| VDD | supply | 0.8 V to 1.2 V for access, 0.6 V in retention |
| VSS | ground | |

Inputs are CMOS levels of VDD. In retention every input must sit at a rail.

## Access cycle

An access takes one clock cycle. At the rising edge the sequencer registers WE, RE, A and D. While the clock is
high, every read bitline is precharged and the address is decoded. At the falling edge a read raises the read
wordline of the addressed word and opens the sense latch, so Q follows the word, and a write starts its
self-timed pulse. The write collapses the row's supply, drives the word and restores the supply before its
write wordline falls, all before the next rising edge. Q holds the last word read until the falling edge of the
next read.

| parameter | value | condition and source |
|---|---|---|
| clock period | 20 ns | 50 % duty |
| input setup to CLK rising | 5 ns | the inputs of every whole-circuit testbench change 5 ns before the edge that takes them |
| input setup at the sequencer's pins | 2.0 ns | static timing of the routed sequencer, slow library (1.08 V, 125 C), 5 % derate |
| input hold at the sequencer's pins | 0 ns, with 0.27 ns (slow) and 0.11 ns (fast) of slack | the same timing, fast library (1.32 V, -40 C) too |
| read wordline rise to Q | 3.91 ns (ss, -20 C, 0.8 V), 4.86 ns worst of 20 mismatch samples | extracted column |
| sequencer read enable to Q | 5.92 ns (ss, -20 C, 0.8 V), 6.93 ns worst of 20 mismatch samples | extracted column, read_access bench |
| Q valid | by 2 ns after the rising edge that ends the read cycle | every whole-circuit march samples Q there |
| CLK to the sequencer's clock | 0.94 ns (ss, -20 C, 0.8 V) and 0.14 ns (ff, 85 C, 1.2 V) with RET after the edge; up to 3.44 ns and 0.40 ns when RET rises at the clock gate's balance point, 0.599 ns and 0.099 ns before the edge | the clock gate with the sequencer in the kit's cells, gate_balance bench (`signoff sim signoff/blarik.toml gate_balance --corner ss_cold,ff_hot --at thigh=10`, 2026-12-27) |

The static timing uses the kit's standard-cell libraries, which stop at 1.08 V, and it does not include the
clock gate in front of the sequencer, whose delay adds to the hold time at the CLK pin. Timing at 0.8 V comes
from the transistor-level testbenches, which hold the inputs until 5 ns before the next edge, so a shorter hold
at the pins is shown only by the static timing. The
sequencer's figures come from `signoff sim signoff/blarik.toml seq_flow --corner tt` and OpenSTA on its routed
netlist (2026-12-24); the read figures from `signoff sim signoff/blarik.toml read_access --corner ss_cold,tt
--samples 20 --at vdd=0.8` (2026-12-26).

## Retention

You can raise RET at any time, in either clock phase, and for any length of time. The IP holds the request
until ISO has risen, so even a short pulse on RET gives a whole retention cycle, and RDY falls with ISO.

An access registered at a rising edge of CLK before RET rises runs its whole cycle. A write is stored, and a
read returns its word on Q 2 ns after the next rising edge of CLK, as in any cycle, with RDY still high. A
rising edge that comes 1 ns or more after RET rises takes no access, and one that comes less than 1 ns after
it is taken whole or not at all. So raise RET after the edge of the last access that you need, or at least
1 ns before the first edge that must not take one.

The clock gate passes each CLK pulse whole or not at all. An arbiter decides between CLK's rising edge and
the retention request, and it holds the edge's request until it has decided, so a decision that comes late
gives a late pulse that is still whole, never a runt or a pulse that CLK's fall cuts short. With RET bisected
to within 0.5 fs of the arbiter's balance point, every GCLK pulse was whole, the narrowest 7.56 ns wide, the
latest 3.44 ns after CLK (ss, -20 C, 0.8 V; 9.74 ns and 0.40 ns at ff, 85 C, 1.2 V), and the sequencer took
each write whole or not at all. With CLK high for only 1.5 ns at that edge, so that a late edge is granted
after CLK has fallen, the narrowest pulse was 1.95 ns: the gate holds a granted pulse for at least tw,
more than twice the 0.42 ns that the sequencer's flip-flop needs there (the gate_balance and flop_pulse
benches, 2026-12-27). Once RET is up, the gated clock stops at the end of the current high phase. If CLK
stays high, the gate ends the pulse tmin after its rising edge, and the access still completes before ISO
rises.

The controller raises ISO after its entry delay, after the sample point of a read registered just before RET,
and then turns the switch off, 0.9 ns to 5.1 ns after ISO. Q and RDY are forced low while ISO is high. VDD
may fall to 0.6 V once ISO is high: wait 100 ns after RET, which covers the entry delay at every process,
-20 C to 85 C, 0.8 V and 1.2 V (at most 96.2 ns; the whole-circuit benches lower VDD at 100 ns). Inputs must stay at a rail.

To wake, bring VDD back to the access level, then lower RET. The switch closes, and ISO falls once VDDP is
above 90 % of VDD and every latch is at rest. The clock gate is then re-armed at the first falling edge of CLK
that follows a high phase, half a period away from any rising edge. RDY rises at the next rising edge, which
takes no access, and the first access is taken at the edge after that. t_wake, from RET falling to the first
edge that takes an access, ends on a clock edge: with the wake bench's 20 ns clock it is 55.9 ns with CLK
high as RET falls and 65.9 ns with it low, the same edge at each of the five corners at 0.8 V (within
0.04 ns; the wake bench of the CI sign-off of 9b7a4e7, clean clone, 2026-12-27). The re-arm at a falling edge of CLK
adds up to one clock period.

| supply domain | supply | holds |
|---|---|---|
| always on | VDD | cell inverters (through the row headers), n-wells, row headers, clamps, retention controller, output isolation, clock gate |
| switched | VDDP | row decoder, write assist, write drivers, read periphery, sequencer and its buffers |

| retention parameter | value | condition |
|---|---|---|
| retention current | 6.65 nA | tt, 27 C, 0.6 V (CI sign-off of 9b7a4e7) |
| retention current | 492 nA | ff, 85 C, 0.6 V (worst corner, the same run) |
| ISO after RET | 27.9 ns to 96.2 ns | ff -20 C 1.2 V to ss 85 C 0.8 V, pwrctl bench |
| ISO after wake | 6.5 ns to 23.9 ns | ff -20 C 1.2 V to ss -20 C 0.8 V, pwrctl bench |
| RET ahead of an edge that must take no access | at least 1 ns | the clock gate's balance point lies 0.599 ns before the edge at ss, -20 C, 0.8 V and 0.099 ns before it at ff, 85 C, 1.2 V (gate_balance, 2026-12-27) |
| tmin, the longest gated pulse while RET is high | 11.6 ns (sf, -20 C, 1.2 V) to 33.4 ns (ss, 85 C, 0.8 V) | CLK held high after the edge, gate_race bench (the bench's part of `make crossings`, 2026-12-26), on the clock gate before its request was held; the tmin stage and the cut are the same |
| VDDP drop during a row write | 4.97 % | tt and ff, 85 C, 1.2 V (worst), pwrctl bench |

The ISO and switch figures come from `signoff sim signoff/blarik.toml pwrctl --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --at temp=-20,85 --at vdd=0.8,1.2` (2026-12-26, 20 runs). The retention currents are those of the CI sign-off of 9b7a4e7 (clean clone,
2026-12-27), on the circuit described here.

The model gives the retention current against supply and temperature from leakage fits made at the tt
corner (doc/retention_sweep.md, made by `make retention-sweep` on 2026-12-24). At 0.6 V it runs from 0.60 nA
at -20 C through 5.4 nA at 27 C to 80 nA at 85 C. Three transistor runs of the whole memory beside it gave
0.51 nA (0.45 V, -20 C), 67 nA (0.6 V, 85 C) and 9.3 nA (0.8 V, 27 C), so the model is within 3 % cold and
off by +20 % and -25 % at the other two points: use it for trends, and the transistor figures for limits.

## Operating ranges

| parameter | min | max |
|---|---|---|
| access supply VDD | 0.8 V | 1.2 V |
| retention supply | 0.6 V | access supply |
| clock frequency | | 50 MHz |
| temperature | -20 C | 85 C |

The hold margin stays positive down to 0.45 V at the typical corner (181 mV), but 0.6 V is the lowest retention
supply that is signed off at every corner.

## Bit-failure probability

The model gives the per-bit failure probability as the chance that a cell's hold margin at the retention
supply or its write margin at 0.8 V falls below zero, each margin taken as Gaussian with the mean and sigma of
many cells simulated at the corner: p(V) = Phi(-mu_SNM(V)/sigma_SNM(V)) + Phi(-mu_WM/sigma_WM). At 0.6 V the
worst of the five corners is 2e-19, at sf, -20 C, where the write margin (216 mV mean, 24.2 mV sigma over 16
cells) dominates; the hold margin alone stays above 20 sigma at every supply from 0.45 V up. Note that these
figures extrapolate the Gaussian tails of 16 to 48 simulated cells far beyond what such a sample can show, so
read them as "no failure expected from mismatch", not as a measured rate.

For comparison, the 6T array measured in *Memory and Data Communication Link Architecture for Micro-Implants*
(section 5.3.1, a 0.18 um process) lost 0 % of its bits at 0.8 V, 0.05 % at 0.6 V, 3.4 % at 0.5 V and 8.6 % at
0.45 V. Blarik's decoupled read port and collapse write remove the read-disturb and write-ability limits that
set those rates, which is why its margins stay wide down to 0.45 V.

Source: the model bench of the CI sign-off of 2026-12-25 at each of the five corners, two samples each
(plots/bit_failure.png is redrawn from the sign-off's own model runs by `make datasheet`).

## Results

Every row is judged at the five corners of the locked limits (tt, ss_cold, ff_hot, sf_cold, fs_hot) unless
it says otherwise. "Extracted" means the drawn column from its extracted netlist with the other cells as
schematics. Every figure comes from the CI sign-off (`signoff run signoff/blarik.toml` and
`signoff run signoff/column.toml`, clean clone, 2026-12-27, 9b7a4e7, both SIGNOFF PASS).

| row | limit | worst | at | from | status |
|---|---|---|---|---|---|
| checkerboard, 0.8 V, 0.5 us hold at 0.6 V | 512 of 512 bits | 512 | every corner | extracted | met |
| the same march at 1.2 V | 512 of 512 bits | 512 | ff_hot, fs_hot | extracted | met |
| address-in-data | 256 of 256 bits | 256 | tt | extracted | met |
| read wordline to Q, 0.8 V | at most 8 ns | 3.91 ns | ss_cold | extracted | met |
| the same, worst of 20 mismatch samples | at most 8 ns | 4.86 ns | ss_cold | extracted | met |
| hold SNM at 0.6 V, worst of 50 samples | at least 60 mV | 188.1 mV | sf_cold | schematic | met |
| write margin at 0.8 V, worst of 50 samples | at least 100 mV | 133.6 mV | ss_cold | schematic | met |
| retention current, 0.6 V, 27 C | at most 40 nA | 6.65 nA | tt | extracted | met |
| retention current, 0.6 V | at most 1 uA | 492 nA | ff_hot | extracted | met |
| write plus read energy, 0.8 V | at most 2 pJ | 1.80 pJ | tt | extracted | met |
| model read access against transistors | at most 15 % | 5.69 % | ss_cold | model and extracted | met |
| sequencer testbench failures | 0 | 0 of 1200 cycles | Icarus | RTL | met |
| sequencer flow: route violations, setup, hold, derate | 0, 0 ns, 0 ns, 5 % | 0, 4.83 ns, 0.12 ns, 5 % | slow, fast | routed | met |
| hold SNM at 0.45 V (stretch) | positive | 181.3 mV | tt | schematic | met |
| bit-failure probability at 0.6 V (stretch) | at most 1e-6 | 2e-19 | sf_cold | model | met |
| restore lead at -20 C, 1.2 V | at least 1 ns | 1.24 ns | ff, -20 C | schematic | met |
| unselected wordline glitch, 0.8 V | at most 80 mV | 23.5 mV | ff_hot | extracted | met |

The project's own rows (orderings, clamps, switch, wake) are in the README's results table. Every row is met.
What is still open (the sign-off's run time and a few points of the architecture) is listed in signoff/pending.

## Stability and start-up

Blarik contains no feedback amplifier and no self-biased block. The sense is a skewed inverter, and the keeper,
the output latch and the write-pulse latch are regenerative digital loops. The write-pulse latch resets itself
from any power-up state, and the wake bench powers VDDP up with that latch forced to its set polarity. So no
stability or start-up analysis applies.

## Plots

The plots are made by `make datasheet` from the run folders of a sign-off run, by the scripts in doc/plots/.
Each names its run folder and date.

| plot | shows |
|---|---|
| plots/butterfly.png | hold butterfly at 0.6 V, worst mismatch sample of every corner |
| plots/write.png | a write at tt, 0.8 V: WWL, HFLT, VDDC and the cell's nodes |
| plots/read.png | a read of a 1 at ss, -20 C, 0.8 V: RWL, RBL and Q |
| plots/retention.png | retention current against supply and temperature, model and transistors |
| plots/bit_failure.png | bit-failure probability against supply, model and the measured 6T array |
| column_layout.png | the drawn column |
