# Blarik leaf cells

Blarik is built from hand-written leaf cells in cells/. Each column holds 16 bit cells, one row header,
one write driver and one read periphery. The row decoder, the write assist and the clock gate are placed once.
The retention controller (cells/pwrctl.spice) is described with retention in doc/datasheet.md. A write floats
the selected row's cell supply (VDDC) while both write bitlines are held low, then drives the word and restores
the supply, so the cell needs no beta ratio. A read turns on a two-NMOS stack that discharges the read bitline
(RBL) when the cell stores a 1.

Unless a run is named, the figures below come from simulations of the schematic during the design phase of
the first circuit (2026-12-23), at the corner given. "ss -20 C" is the ss_cold corner and "ff 85 C" the
ff_hot corner. All devices are sg13_lv MOS of IHP SG13G2.

## Supply domains

The cells sit on two supplies. VDD is retained and stays up through retention. VDDP is switched by the
retention controller (cells/pwrctl.spice) and is off in retention.

| cell | supply | in retention |
|---|---|---|
| bitcell | VDDC for the inverters, VDD for the PMOS n-wells | holds its data at 0.6 V |
| hdr | VDD | on, so VDDC follows VDD |
| wdrv | VDDP | off, bitlines hi-Z |
| rdper | VDDP | off |
| rowdec | VDDP | off, every WWL, RWL and HFLT clamped low |
| wassist | VDDP | off |

Two signals mark retention. RET is the retention input and rises first. ISO comes from the retention
controller after its entry delay, and VDDP is switched off only once ISO is high. At wake, RET falls, VDDP
comes back, and ISO falls after the wake delay. The ports named RET on the read periphery and the decoder
are driven from ISO through a buffer in the top cell, so a read that was registered before RET runs its
whole cycle. ISO itself is used where an input must be ignored while VDDP is off or ramping (the write
driver, the write assist and the decoder's clamps).

## Bit cell (bitcell)

| port | direction | function |
|---|---|---|
| WBL, WBLB | in | write bitlines, to Q and QB through the write access NMOS |
| RBL | out | read bitline, discharged on a read of a stored 1 |
| WWL | in, active high | write wordline |
| RWL | in, active high | read wordline |
| VDDC | supply | the row's cell supply, from the header |
| VDD | supply | retained supply, PMOS n-wells only |
| VSS | ground | |

A stored 1 is Q high. The read stack is gated by Q under an RWL NMOS, so a stored 1 discharges RBL and the
read path needs no inversion. The n-wells of the pull-ups sit on VDD rather than VDDC, so their bodies never
forward-bias while VDDC floats.

| devices | size | reason |
|---|---|---|
| pull-ups | 0.3u/0.13u | trip point near mid-supply at 0.6 V against the 0.2u NMOS. L 0.13u is the least-leaking PMOS length that still matches to about 11 mV |
| pull-downs | 0.2u/0.13u | Vt sigma of about 24 mV at an off-current of 0.5 nA (ff 85 C). This kit's NMOS leak more as L grows (halo implant) |
| write access | 0.15u/0.13u | minimum, because a collapse write needs no beta ratio |
| read stack | 0.3u/0.13u each | about 15 uA at 0.8 V, ss -20 C, which pulls RBL (about 20 fF) down 0.4 V in under 1 ns. The series pair keeps an unselected cell's leak onto RBL in the pA range |

## Row header (hdr)

| port | direction | function |
|---|---|---|
| HFLT | in, active high | floats VDDC for a collapse write, rests low |
| VDDC | out | the row's cell supply |
| VDD | supply | retained supply |

The header is one PMOS from VDD to VDDC. It is on in idle and in retention. Its width (1.2u) restores VDDC,
with 16 cells and about 20 fF of wire, from the collapsed level to 90% of 0.8 V in under 1 ns at ss -20 C
while the cells regenerate. L is minimum for speed, since the header is off only for the few ns of a write.

## Write driver (wdrv)

| port | direction | function |
|---|---|---|
| D | in | data bit of the column |
| WEN | in, active high | drive D onto the bitlines: the clock-low phase of a write, rising about 0.8 ns late, with CLR |
| CLR | in, active high | pull both bitlines low (collapse phase of a write) |
| ISO | in, active high | both bitlines hi-Z, from the retention controller |
| WBL, WBLB | out | write bitlines |
| VDDP, VSS | supply | switched supply, ground |

| WEN | CLR | ISO | WBL | WBLB |
|---|---|---|---|---|
| 0 | 0 | 0 | hi-Z | hi-Z |
| 1 | 0 | 0 | D | /D |
| x | 1 | 0 | 0 | 0 |
| x | x | 1 | hi-Z | hi-Z |

Each bitline has its own PMOS and NMOS output device, driven by a small gate network:

- en = WEN . /CLR . /ISO and nclr = /(CLR . /ISO)
- pu1 = /(en . D) and pu2 = /(en . /D), the PMOS gates (low pulls up)
- pd1 = /(nclr . pu2) and pd2 = /(nclr . pu1), the NMOS gates (high pulls down)

Note that ISO overrides CLR as well as WEN.

| devices | size | reason |
|---|---|---|
| logic | NMOS 0.3u, PMOS 0.45u | a few fF inside the cell. L is 0.13u throughout, where this kit's NMOS leak least |
| en, series PMOS | 0.9u | keeps the rise of en near that of the inverters |
| nclr, series NMOS | 0.6u | the CLR path sets the start of the collapse |
| output NMOS | 0.8u | each bitline carries 16 access junctions and about 10 fF of wire (about 15 fF), pulled to 0 in about 0.2 ns at 0.8 V, ss -20 C |
| output PMOS | 1.6u (2 fingers) | matches the NMOS upward |

## Read periphery (rdper)

| port | direction | function |
|---|---|---|
| RBL | in/out | read bitline, precharged and sensed here |
| PRE_N | in, active low | precharge: low except in the clock-low phase of a read |
| LEN | in, active high | latch transparent |
| RET | in, active high | retention (ISO, buffered), turns the precharge off, forces the keeper on and holds the latch |
| Q | out | the stored bit |
| VDDP, VSS | supply | switched supply, ground |

The local precharge gate is pcg = OR(PRE_N, LEN, RET), and the precharge is on while pcg is low. PRE_N low
therefore precharges RBL only once LEN is low here too, and the latch has closed before RBL recovers. This
interlock holds even when PRE_N arrives ahead of LEN.

The sense is a high-skew NOR2, so = NOR2(RBL, RET). Because a stored 1 discharges RBL, the sense output is
the stored bit. The keeper is switched by so. It is on while RBL is high and turns off once so has risen.
RET holds so low, which forces the keeper on whatever RBL did. RET rises with ISO, before the switch opens,
so a retention entered right after a read of 1 brings RBL back to VDDP while VDDP is still up, and RBL can
cross mid-supply without a crowbar current in the sense.

The latch is transparent while LEN is high and RET is low (Q = so), and holds while LEN is low or RET is high.
RET cuts the latch's input pull-up directly, ahead of so falling.

| devices | size | reason |
|---|---|---|
| precharge gate, series PMOS | 0.15u/0.5u | pcg falls about 1 ns after LEN falls (1.5 ns at ss -20 C), when the read wordline, which falls through the decoder at the same clock edge, is down. A precharge against a still-open read stack took 40% more RBL charge at tt. The NMOS and the inverter turn the precharge off fast when PRE_N rises |
| precharge | 0.6u | restores RBL (about 16 fF) from 0 to 90% of 0.8 V in about 1.5 ns at ss -20 C, within the 8 ns of the clock-high phase |
| keeper | 0.15u/2u with its gate on VSS, switched by a 0.15u/0.13u PMOS on so | see the keeper table below |
| sense PMOS | 0.6u each (4 fingers), against 0.15u NMOS | high trip point, so so rises early as RBL falls |
| latch pull-down | 0.6u | qb falling is the read-1 path |
| latch feedback | minimum | it only holds qb |
| output | PMOS 0.6u (4 fingers), NMOS 0.45u | Q drives a kit buffer input and about 3 fF of wire. The PMOS sets the read-1 edge |

Other devices are 0.15u NMOS and 0.15u or 0.3u PMOS at L 0.13u. The wide PMOS are drawn as 0.15u fingers
(ng=4) because in this kit a 0.15u finger leaks about a third as much per um as a wide device and drives no
less.

The keeper current at RBL = VDDP/2 is compared with the read stack and with the leakage of the unselected cells:

| corner | keeper | against | ratio |
|---|---|---|---|
| ss -20 C | 0.50 uA | read stack 5.9 uA | 12x weaker |
| sf -20 C | 0.95 uA | read stack 7.6 uA | 8x weaker |
| ff 85 C, 1.2 V | 2.4 uA | 7.5 nA leaked by 15 unselected cells holding 1 | 300x stronger |

The cell leaks about 20 pA at 0.6 V, tt 27 C. That figure was taken while the cell sat on the retained supply.
On VDDP the read periphery is off in retention and draws none of it there.

## Row decoder (rowdec)

| port | direction | function |
|---|---|---|
| AQ0 to AQ3 | in | registered row address |
| RWLEN | in, active high | read wordline enable |
| WP | in, active high | write pulse, from the write assist |
| FLT | in, active high | float pulse, from the write assist |
| RET | in, active high | blocks every read wordline (ISO, buffered) |
| ISO | in, active high | clamps every output low |
| RWL0 to RWL15 | out, active high | read wordlines |
| WWL0 to WWL15 | out, active high | write wordlines |
| HFLT0 to HFLT15 | out, active high | header floats, resting low |
| VDDP, VSS | supply | switched supply, ground |

The decoder is static CMOS. Two 2:4 predecoders built from NOR2 gates decode AQ1 AQ0 into pl0 to pl3 and
AQ3 AQ2 into ph0 to ph3, and row r = 4h + l is selected by ph[h] and pl[l]. Each output is a NAND3 row gate
with an inverter driver:

- WWL[r] = WP . sel(r)
- HFLT[r] = FLT . sel(r)
- RWL[r] = RWLEN . /RET . sel(r)

RET blocks the read wordlines as ISO rises, while VDDP is still up, and an NMOS clamp on every WWL, RWL and
HFLT holds the line low while ISO is high. The clamps are needed because the drivers float while
VDDP is off, and a driver can power up high as VDDP comes back before ISO falls.

| devices | size | reason |
|---|---|---|
| address inverters | NMOS 0.3u, PMOS 0.45u | two predecode gates each |
| predecode NOR2 | NMOS 0.3u, series PMOS 1.2u | twelve NAND3 inputs (about 12 fF with wire), with a rise near the NMOS fall |
| read enable NOR2 | NMOS 0.6u, series PMOS 1.8u | 16 NAND3 inputs |
| row gate NAND3 | NMOS 0.6u (three in series), PMOS 0.45u | |
| WWL driver | NMOS 0.5u, PMOS 1.0u | 32 access gates and about 40 um of wire (about 15 fF) |
| RWL driver | NMOS 0.5u, PMOS 1.0u | 16 read-access gates and about 40 um of wire |
| HFLT driver | NMOS 0.3u, PMOS 0.6u | one 1.2u header gate and the wire to its column |
| WWL and RWL clamps | 2u | beat the 1u driver PMOS to under 10% of VDD at ff, 1.2 V |
| HFLT clamps | 1.2u | against the 0.6u header driver |

The clamps came with the two supply domains, after the first circuit, and the clamp figure names no run.

## Write assist (wassist)

| port | direction | function |
|---|---|---|
| WWLEN | in, active high | starts a write pulse, rises at the falling clock edge of a write cycle |
| ISO | in, active high | blocks a new pulse but never cuts a started one |
| CLR | out, active high | both write bitlines low (write drivers), collapses VDDC |
| FLT | out, active high | float the row's cell supply (row decoder, HFLT = FLT . sel) |
| WP | out, active high | write wordline enable (row decoder, WWL = WP . sel) |
| VDDP, VSS | supply | switched supply, ground |

CLR, FLT and WP rest low. A set-reset latch (p) is set by WWLEN while ISO is low and is reset by its own
delayed output. All three outputs rise with p and end on three taps of one delay chain started by p:

- CLR = p . /tc
- FLT = p . /tf
- WP = p . /tw, with tc < tf < tw

A write therefore runs in three phases. During tc both bitlines are low while the row floats and its
wordline rises, so VDDC collapses. Between tc and tf the drivers put the word on the bitlines. After tf the
header restores VDDC and the cells regenerate to the bitline data. WP ends 1 ns after the restore, at tw.

A done latch, set by the last tap and held while WWLEN stays high, resets p and keeps it reset until WWLEN has
been low again. The assist therefore gives one pulse per WWLEN rise, ended by the timer whatever WWLEN or ISO
do after the start. ISO gates only the set level. A WWLEN still high when ISO falls would start a pulse, but
the sequencer is reset by ISO and holds WWLEN low then.

### Start-up

The assist has no start-up circuit, because every state leads to rest. A set p runs the chain, which sets done
and resets p. A set done clears as soon as WWLEN is low. The chain nodes follow p. The only state that persists
with WWLEN low is p = 0 and done = 0 with the chain at rest.

### Timing

The first two delay stages charge a node through a long-L PMOS (it leaks less than a long NMOS) and sense it
with a high-skew inverter, which trips near VDDP - |Vtp|. An NMOS clears each node at once, and the chain is
back at rest a few gate delays after p falls. The restore stage charges its node through an rppd resistor
behind a PMOS switch, into a PMOS gate capacitor. A MOS-limited stage there shrank 3.5 times from ss -20 C,
0.8 V to ff -20 C, 1.2 V, faster than the header's own restore, and left less than 1 ns between the restore
and the wordline's fall at ff -20 C, 1.2 V. The resistor sets the ramp instead, and the PMOS capacitor takes
its charge only below VDDP - |Vtp|, early on that ramp, so the stage even lengthens with the supply. The
switch is off at rest, and the resistor carries no static current.

These figures were taken on the write_margin bench at ss -20 C, 0.8 V, from WWLEN at 50% to the output at 50%:

| figure | value |
|---|---|
| CLR, FLT and WP rise after WWLEN | about 1.2 ns |
| tc | about 2.5 ns |
| tf | about 3.3 ns |
| tw | about 5.6 ns |

| stage | devices | delay | what it covers |
|---|---|---|---|
| 1 (tc) | PMOS 0.15u/0.3u into a 0.5u x 1u NMOS gate | about 2.5 ns at ss -20 C, 0.8 V | the row decoder, the write drivers' CLR path and the collapse of VDDC through 16 cells, with the wordline still rising, at a 180 mV drop |
| 2 (tf - tc) | PMOS 1u/0.13u, no capacitor | about 0.7 ns | the bitlines carry the word. A longer data phase gave no margin at ss -20 C, a longer tc did |
| 3 (tw - tf) | PMOS switch 1u/0.13u, rppd 0.5u x 67u (about 34 kOhm), into a 1.6u x 1.6u PMOS gate (about 30 fF), sense PMOS 1u | about 2.3 ns at ss -20 C, 0.8 V and 1.4 ns at ff -20 C, 1.2 V | the header restores VDDC, then 1 ns |

rppd is used rather than rhigh because it spreads 1.22 times from its best to its worst case against 1.67
times, with a small temperature coefficient. The restore stage keeps the restore lead at 1.24 ns or more
at every process at -20 C, 1.2 V, and the written wordline falls 7.8 ns after WWLEN at ss -20 C, 0.8 V.

| output | load | driver |
|---|---|---|
| CLR | 16 write-driver CLR inputs (two gates each) and about 30 fF of wire, about 65 fF | NMOS stack 1.6u, driver 4u/2u, a 0.3 ns edge at ss -20 C, 0.8 V |
| FLT | 16 row-gate NAND3 inputs and about 40 um of wire, about 30 fF | driver 2u/1u |
| WP | the same as FLT | the same as FLT, so tw - tf is the stage 3 delay alone |

The set stack of the pulse latch (three NMOS of 1u in series) takes WWLEN to pb in about 0.33 ns at ss -20 C,
0.8 V.

### Leakage

With ISO high and WWLEN low at 0.6 V, a settled transient gave 0.51 nA at tt 27 C and 50 nA at ff 85 C. About
40% of it is the off PMOS of the three output drivers and 20% the three long-L sense NMOS of the delay stages.
A stack of minimum-L NMOS there leaks 60 times less but slows the stages 1.5 times at ss -20 C and not at
ff 85 C, which breaks the restore ordering at 1.2 V. The single long NMOS was kept for that reason. These
figures were taken while the assist sat on the retained supply. On VDDP it is off in retention and draws none
of it there. The resistor stage, with its wider switch and its PMOS gate capacitor, added about 4 nA at
ff 85 C, 1.2 V (75.1 to 79.5 nA, a settled transient of the assist alone, 2026-12-25).

## Clock gate (clkgate)

| port | direction | function |
|---|---|---|
| CLK | in | the clock pin |
| RET | in, active high | the retention request pin |
| ISO | in, active high | isolation, from the retention controller |
| GCLK | out | the sequencer's clock, whole pulses of CLK or none |
| REQ | out, active high | RET held until ISO has risen, to the retention controller |
| VDD, VSS | supply | always on |

The gate sits on VDD and is built of six parts:

- REQ = RET + REQ . /ISO holds a RET pulse of any width until the controller has raised ISO.
- The stop request en is low while RET, REQ or ISO is high. It is set again only by rearm, which is high
  once CLK has been high and then low with all three low and the held request cleared, so re-arming
  happens at a falling edge of CLK.
- The arbiter is a pair of cross-coupled NANDs: x1 = NAND3(CLK + h . a, /cut, x2) and x2 = NAND2(/en, x1).
  Whichever of CLK rising and /en rising pulls its node low first holds the other off. While both
  requests are up and neither has won, a small PMOS pair lifts each node toward VDD, so the pair balances
  near 0.5 to 0.6 V at ss -20 C, 0.8 V, where its NMOS carry microamps, instead of near 0.4 V, where they
  carry tens of nanoamps.
- Two filter PMOS, each with its source on one node and its gate on the other, give g1 (the edge granted),
  which drives GCLK through two inverters, and g2 (the stop granted). Each conducts only once the two nodes
  differ by a threshold, so both stay low while the arbiter is undecided.
- The held request: h = MAJ(CLK, a, h) is set by CLK's rise and a = NOR(g2, GCLK delayed) says that the
  request is not done. h . a keeps x1's request after CLK falls until GCLK has lasted tw or the stop has
  won, so a decision that comes late gives a whole pulse, never one cut by CLK's fall.
- cut ends a pulse that has been high for tmin while the stop is requested, for a CLK that stays high. tmin
  comes from one stage like the controller's entry delay, which charges its node while GCLK is high and
  clears it when GCLK falls.

While RET, REQ or ISO is high, every gate that CLK reaches has its output held by another input, so a clock
that runs through retention switches no internal node and draws no current.

| devices | size | reason |
|---|---|---|
| arbiter NAND3 NMOS | 0.8u, three in series; the hold pair 0.4u | CLK to GCLK in 0.94 ns at ss -20 C, 0.8 V and 0.14 ns at ff 85 C, 1.2 V with RET after the edge (gate_balance, 2026-12-27); the hold pair only keeps x1 down after CLK falls |
| x1's pull-up | 0.6u: h and a in parallel on the supply side, CLK next to x1 | x0 stays charged through the high phase, so CLK's fall lifts x1 through one device |
| contention pull-ups | two 0.3u PMOS in series on each node | on only during a race; they move the balance to where the NMOS conduct: with RET bisected to within 0.5 fs of the balance point GCLK came at most 3.44 ns after CLK at ss -20 C, 0.8 V (gate_balance, 2026-12-27) |
| arbiter NAND2 PMOS, filter PMOS | 0.6u as 0.15u fingers | they carry GCLK's rise through x2 |
| GCLK driver | PMOS 1.2u as 0.15u fingers, NMOS 0.6u | the sequencer's two clock buffers and their wire, about 15 fF |
| tw delay | two inverters of 0.15u/0.5u | with CLK high for only 1.5 ns, a pulse granted after CLK had fallen lasted at least 1.95 ns at ss -20 C, 0.8 V (gate_balance with thigh 1.5, 2026-12-27), over twice the flip-flop's narrowest (flop_pulse, 0.42 ns) |
| tmin charging PMOS | 0.15u/4u into a 3u x 1.2u NMOS gate | tmin outlasts the 10 ns high phase at every corner, so a stop cuts a pulse only when CLK stays high |
| logic off in retention | PMOS 0.15u to 0.3u at L 0.3u, NMOS minimum length | leakage |

## Checking the cells

The benches in benches/ exercise the cells through `signoff sim`. A few quick runs at tt show that the netlists
parse and hold their figures. The read_access bench uses the drawn column where a layout exists, and
`--schematic` makes it use cells/column.spice with the read periphery and the write driver instead.

| figure | result | run |
|---|---|---|
| read wordline rise to Q at 0.8 V (t_wl_q_ns), drawn column | 2.16 ns | `signoff sim signoff/blarik.toml read_access --corner tt --samples 0`, 2026-12-24 |
| LEN before the local precharge gate (len_lead_ns), drawn column | 4.02 ns | same run |
| read wordline rise to Q at 0.8 V (t_wl_q_ns), schematic column | 0.92 ns | `... read_access --corner tt --samples 0 --schematic`, 2026-12-24 |
| hold SNM at 0.45 V, no mismatch (snm_mv) | 181.33 mV | `signoff sim signoff/blarik.toml hold_snm --corner tt --samples 0`, 2026-12-24 |
| write margin at 0.8 V, no mismatch (wm_mv) | 253.1 mV | `signoff sim signoff/blarik.toml write_margin --corner tt --at vdd=0.8 --samples 0`, 2026-12-25 |
| cell supply back before WWL falls (restore_lead_ns) | 1.31 ns | same run |
