#!/usr/bin/env python3
"""Whole-circuit deck writer."""
import sys
from pathlib import Path

T = 20.0       # clock period, ns
T0 = 10.0      # first rising edge, ns
TR = 0.15      # input edges, ns
SETUP = 5.0    # inputs change this long before the edge that takes them, ns
N = 16         # rows and bits
PARK = 6       # edges after RET falls before the first access: ISO's release, the wake edge and margin
FINE = 0.2     # largest step through a retention entry and a write's assist, ns

HEAD = [
    '.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
    '.include "$ROOT/cells/array.spice"',
    '.include "$ROOT/cells/core.spice"',
    '.include "$ROOT/cells/blarik.spice"',
]

# the sequencer: its RTL under d_cosim, or its gate netlist in the kit's cells
SEQ = {
    "rtl": [
        '.include "$ROOT/rtl/seq_cosim.spice"',
        '* a 200 ps clock-to-output stands in for the flip-flops\'; the input bridges switch at 40% and 60% of vdd',
        '.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=200p',
        ".model seq_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p",
        ".model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
    ],
    "gates": ['.include "$ROOT/build/seq/seq_gates.spice"'],
}
SEQ["gates_gear"] = SEQ["gates"]
SEQ["gates_gear_tight"] = SEQ["gates"]

# solver settings: plain Newton from zero sends the PSP models to NaN on some draws, so the operating point
# starts with gmin stepping; the plain trapezoidal rule (the damped one, xmu 0.45, stopped at four corners of
# the checkerboard); the gate netlist powering up or waking needs gear, which at its own reltol (1e-3) ran the
# wake and RET decks through at their corners in about half the time of reltol 1e-4 (doc/design-notes.md,
# sign-off over the CI's two hours); the top-cell race deck keeps 1e-4, with which doc/ret_edge.md was made
OPTIONS = {"rtl": ".options klu bypass=1 noopiter", "gates": ".options klu bypass=1 noopiter",
           "gates_gear": ".options klu bypass=1 method=gear",
           "gates_gear_tight": ".options klu bypass=1 method=gear reltol=1e-4"}


def cb(row, inverse=False):
    """Checkerboard word: even rows 0x5555, odd rows 0xAAAA."""
    return 0x5555 if (row % 2 == 0) != inverse else 0xAAAA


def aid(row):
    """Address-in-data word: the row's address four times."""
    return row * 0x1111


def cell(row, bit, node, memory="x1"):
    """A storage node of a bit cell in the extracted column, whose nets are flat (xb3_q)."""
    return f"{memory}.xcore.xar.xc{bit}.xb{row}_{node}"


def guard_before(w):
    """Make the guard's vectors before the run, so that they outlive its plot and any resampling."""
    w("let tlast = 0")
    w("let done = 0")


def bitlines(w, memory="x1"):
    """Start the write bitlines at 0 V: hi-Z between writes, they leave the operating point singular."""
    w("* the write bitlines, hi-Z between writes, start at 0 V")
    for c in range(N):
        w(f".ic v({memory}.xcore.xar.xc{c}.wbl)=0 v({memory}.xcore.xar.xc{c}.wblb)=0")


def guard_after(w, tend):
    """Take the end time of the transient before any resampling; every figure waits on `done`."""
    w("let tlast = time[length(time) - 1]")
    w(f"let done = tlast ge {tend - 1.0:.3f}e-9")
    w('echo "# transient ended at $&tlast s"')


class March:
    def __init__(self, name, title, start_words):
        self.name = name
        self.title = title
        self.start = start_words      # word of each row at t = 0 (.ic)
        self.cycles = []              # per rising edge: dict(we, re, a, d)
        self.reads = []               # (edge, row, word, counted)
        self.writes = []              # (edge, row, word)
        self.ret = []                 # (time, level) of RET
        self.vdd = []                 # (time, 'vdd' | 'vret') supply breakpoints
        self.wake_read = None         # index into reads of the read right after a wake
        self.clk_gaps = []            # (from, to) ns with the clock source stopped low
        self.tend = None
        self.windows = []             # retention: (name, from, to) ns of the current averages
        self.level = "vdd"            # the sources' high level: a parameter of the run
        self.seq = "rtl"              # the sequencer's form in this deck
        self.fine = []                # (from, to) ns taken in steps of at most FINE ns
        self.fine_vdd = None          # the windows only where the run's vdd is above this, V

    def edge(self, n):
        return T0 + n * T

    def add(self, we=0, re=0, a=0, d=0, park=0):
        self.cycles.append(dict(we=we, re=re, a=a, d=d, park=park))
        return len(self.cycles) - 1

    def park(self, count):
        """Edges at which the inputs are parked on a write of 0x0000 to row 0 until RDY is seen high."""
        for _ in range(count):
            self.add(a=0, d=0, park=1)

    def write_enable(self, w, we, rdy):
        """WE = WE_s or (WEP_s and not RDY): a parked write is offered only while the memory is not ready."""
        w(f"XI{we}B {we}B WE_s VIO 0 sg13g2_buf_2")
        w(f"XI{we}P {we}P {rdy} WEP_s VIO 0 sg13g2_nor2b_1")
        w(f"XI{we} {we} {we}B {we}P VIO 0 sg13g2_or2_1")

    def write(self, row, word):
        n = self.add(we=1, a=row, d=word)
        self.writes.append((n, row, word))

    def read(self, row, word, counted=True):
        n = self.add(re=1, a=row)
        self.reads.append((n, row, word, counted))
        return len(self.reads) - 1

    def pwl(self, values, name):
        points = [(0.0, values[0] if values else 0)]
        for n in range(1, len(values)):
            if values[n] != values[n - 1]:
                t = self.edge(n) - SETUP
                points += [(t, values[n - 1]), (t + TR, values[n])]
        body = " ".join(f"{t:.3f}n {{{v}*{self.level}}}" for t, v in points)
        return f"V{name} {name}_s 0 PWL({body})"

    def clock(self, tend):
        points = [(0.0, 0)]
        k = 0
        while True:
            rise = T0 + k * T
            if rise >= tend:
                break
            k += 1
            if any(a <= rise + T / 2 and rise - T / 2 <= b for a, b in self.clk_gaps):
                continue
            fall = rise + T / 2
            high = 1
            idle = getattr(self, "idle_clock", None)
            if idle and idle[0] <= rise <= idle[1]:
                high = "clock"
            points += [(rise - TR / 2, 0), (rise + TR / 2, high), (fall - TR / 2, high), (fall + TR / 2, 0)]
        held = getattr(self, "held_from", None)
        if held is None:
            body = " ".join(f"{t:.3f}n {{{v}*{self.level}}}" for t, v in points)
        else:
            # with hold = 1 every point from the falling edge at `held` on moves 1 us later: CLK stays high
            body = " ".join(f"{{{t:.3f}e-9 + hold * 1e-6}} {{{v}*{self.level}}}" if t > held - TR
                            else f"{t:.3f}n {{{v}*{self.level}}}" for t, v in points)
        return f"VCLK CLK_s 0 PWL({body})"

    def supplies(self, w):
        points = " ".join(f"{t:.3f}n {{{level}}}" for t, level in self.vdd) if self.vdd else f"0 {{{self.level}}}"
        w("* the pin VDD; inputs' drivers and outputs' loads on supplies of their own that follow it")
        w(f"VDD VDD 0 PWL({points})")
        w(f"VIO VIO 0 PWL({points})")
        w(f"VLD VLD 0 PWL({points})")
        w("Vsupref supref 0 {vdd}")
        w("Rsupref supref 0 1meg")

    def input_values(self):
        inputs = {"WE": [c["we"] for c in self.cycles], "WEP": [c["park"] for c in self.cycles],
                  "RE": [c["re"] for c in self.cycles]}
        for i in range(4):
            inputs[f"A{i}"] = [(c["a"] >> i) & 1 for c in self.cycles]
        for i in range(N):
            inputs[f"D{i}"] = [(c["d"] >> i) & 1 for c in self.cycles]
        return inputs

    def stimulus(self, w, tend):
        inputs = self.input_values()
        w("* inputs: 150 ps sources into kit buffers on VIO")
        w(self.clock(tend))
        if getattr(self, "ret_line", None) is not None:
            w(self.ret_line)
        elif getattr(self, "ret_param", None) is not None:
            t = self.ret_param
            w(f"VRET RET_s 0 PWL(0 {{{self.level}}} 2n {{{self.level}}} 2.15n 0 {{{t:.3f}e-9 + tret * 1e-9}} 0 "
              f"{{{t + TR:.3f}e-9 + tret * 1e-9}} {{{self.level}}})")
        else:
            w("VRET RET_s 0 PWL(" + " ".join(f"{t:.3f}n {{{v}*{self.level}}}" for t, v in self.ret) + ")")
        for name, values in inputs.items():
            w(self.pwl(values, name))
        for name in ["CLK", "RET"] + [k for k in inputs if k not in ("WE", "WEP")]:
            w(f"XI{name} {name} {name}_s VIO 0 sg13g2_buf_2")
        self.write_enable(w, "WE", "RDYO")
        pins = " ".join(["CLK", "RET", "WE", "RE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N)]
                        + [f"Q{i}" for i in range(N)] + ["RDY"])
        w(f"X1 {pins} VDD 0 blarik")
        w("* outputs: a kit buffer on VLD and 5 fF of wire each")
        for i in range(N):
            w(f"XO{i} QO{i} Q{i} VLD 0 sg13g2_buf_1")
            w(f"XCq{i} Q{i} 0 cparasitic c=5f")
        w("XORDY RDYO RDY VLD 0 sg13g2_buf_1")

    def start_state(self, w):
        w("* start state of every cell")
        for r in range(N):
            for b in range(N):
                q = (self.start[r] >> b) & 1
                w(f".ic v({cell(r, b, 'q')})={{{q}*{self.level}}} v({cell(r, b, 'qb')})={{{1 - q}*{self.level}}}")

    def glitch(self, w):
        """Highest WWL and RWL of each row outside the cycles that address it. A cycle's window runs from its
        rising edge to 4 ns past the next one, or, if the row's own line is still above 10% of VDD at that edge,
        until it is back at rest (below 2% of VDD), but never more than half a period past the edge: a line
        that is slower still, or stuck, counts."""
        w("let wlo = 0.02 * @vsupref[dc]")
        w("let gl = 0")
        for r in range(N):
            cycles = [n for n, c in enumerate(self.cycles) if (c["we"] or c["re"]) and c["a"] == r]
            for line in ("wwl", "rwl"):
                node = f"v(x1.xcore.{line}{r})"
                terms = []
                for k, n in enumerate(cycles):
                    end = self.edge(n + 1)
                    w(f"let e{k} = {end + 4.0:.3f}e-9")
                    w("let v0 = 0")
                    w(f"meas tran v0 find {node} at={end:.3f}n")
                    w("if v0 > wth")
                    w("  let tf = -1")
                    w(f"  meas tran tf when {node}=$&wlo fall=1 td={end:.3f}n")
                    w(f"  if (tf > e{k}) & (tf lt {end + T / 2:.3f}e-9)")
                    w(f"    let e{k} = tf")
                    w("  end")
                    w("end")
                    terms.append(f"(time ge {self.edge(n):.3f}e-9) * (time lt e{k})")
                w(f"let m = 1 - ({' + '.join(terms) or '0'})")
                w(f"let g1 = vecmax({node} * m)")
                w("if g1 > gl")
                w("  let gl = g1")
                w("end")
        w("let glmv = gl * 1000")
        w("if done")
        w("  echo wl_glitch_mv = $&glmv")
        w("end")

    def data_gap(self, w):
        """Written row's WWL below 10% of VDD before the next word reaches the write bitlines."""
        pairs = [(a, b) for a, b in zip(self.writes, self.writes[1:]) if b[0] == a[0] + 1]
        if not pairs:
            return
        w("let gap = 1")
        w("let ngap = 0")
        for (n, row, word), (n2, row2, word2) in pairs:
            col = 0 if ((word ^ word2) & 1) else 1
            w(f"meas tran twl when v(x1.xcore.wwl{row})=$&wth fall=1 td={self.edge(n) + T / 2:.3f}n")
            w(f"meas tran tbl when v(x1.xcore.xar.xc{col}.wbl)=$&vh cross=1 td={self.edge(n2) - 1.0:.3f}n")
            w("if (twl > 0) & (tbl > 0)")
            w("  let g = (tbl - twl) * 1e9")
            w("  if (ngap = 0) | (g < gap)")
            w("    let gap = g")
            w("  end")
            w("  let ngap = ngap + 1")
            w("end")
            w("let twl = -1")
            w("let tbl = -1")
        w(f"if done & (ngap = {len(pairs)})")
        w("  echo wwl_data_gap_ns = $&gap")
        w("end")

    def bits(self, w):
        """Each read's Q sampled 2 ns after the edge that ends its cycle, on a uniform grid."""
        w("linearize")
        w("let dt = time[1] - time[0]")
        w("let vh = @vsupref[dc] / 2")
        w("let ok = 0")
        w("let okw = 0")
        for k, (n, row, word, counted) in enumerate(self.reads):
            ts = self.edge(n + 1) + 2.0
            w(f"let ix = floor({ts:.3f}e-9 / dt + 0.5)")
            w("let okr = 0")
            for b in range(N):
                compare = "gt" if (word >> b) & 1 else "lt"
                w(f"let okr = okr + (v(q{b})[ix] {compare} vh)")
            if counted:
                w("let ok = ok + okr")
            if k == self.wake_read:
                w("let okw = okr")
            w(f'echo "# read {k} at {ts:.1f} ns, row {row}, expected 0x{word:04X}: $&okr of 16 bits correct"')
        w("if done")
        w("  echo bits_correct = $&ok")
        if self.wake_read is not None:
            w("  echo wake_bits = $&okw")
        w("end")

    def open_deck(self, tend, vddp=None):
        """Title, includes, supplies, stimulus and start state: the part that every whole-memory deck shares."""
        lines = []
        w = lines.append
        w(f"* {self.title}")
        w("* Generated by tools/march.py (make benches); not hand-written.")
        lines += HEAD + SEQ[self.seq]
        self.supplies(w)
        self.stimulus(w, tend)
        self.start_state(w)
        bitlines(w)
        if vddp is not None:
            w(vddp)
        self.fine_steps(w)
        return lines, w

    def fine_steps(self, w):
        """A corner every FINE ns on an unloaded source: the transient takes no longer step in those windows.
        With 1 ns steps the whole circuit stopped or jumped to a wrong state as the controller's entry delay
        ended, and stopped early in the clock-low half of a write, where the write assist's latch flips
        (doc/design-notes.md, RET against the access in flight); the rest keeps the deck's own step."""
        if not self.fine:
            return
        points = []
        for a, b in sorted(self.fine):
            if points and a <= points[-1]:
                raise SystemExit(f"{self.name}: fine windows overlap at {a} ns")
            n = int(round((b - a) / FINE))
            points += [a + FINE * i for i in range(n + 1)]
        w(f"* no step over {FINE} ns in " + ", ".join(f"{a:.1f} to {b:.1f}" for a, b in sorted(self.fine)) + " ns")
        if self.fine_vdd is None:
            body = " ".join(f"{t:.3f}n {i % 2}" for i, t in enumerate(points))
        else:
            w(f"* only where vdd is above {self.fine_vdd} V: at a lower vdd every corner moves 1 s on, past the run's end")
            w(f".param fine_off = {{vdd > {self.fine_vdd} ? 0 : 1}}")
            body = " ".join(f"{{{t:.3f}e-9 + fine_off}} {i % 2}" for i, t in enumerate(points))
        w(f"Vfine fine 0 PWL({body})")
        w("Rfine fine 0 1meg")

    def text(self):
        tend = self.tend if self.tend is not None else self.edge(len(self.cycles)) + 5.0
        lines, w = self.open_deck(tend)
        w("* the run begins in retention with the switched domain still up, and wakes")
        w(f".ic v(x1.vddp)={{{self.level}}}")
        saves = [f"q{i}" for i in range(N)] + [f"x1.xcore.wwl{r}" for r in range(N)]
        saves += [f"x1.xcore.rwl{r}" for r in range(N)] + ["x1.xcore.xar.xc0.wbl", "x1.xcore.xar.xc1.wbl"]
        w(".save " + " ".join(f"v({s})" for s in saves))
        w(OPTIONS[self.seq])
        w(".control")
        guard_before(w)
        w(f"tran 0.1n {tend:.3f}n 0 1n")
        guard_after(w, tend)
        w("let vh = @vsupref[dc] / 2")
        w("let wth = 0.1 * @vsupref[dc]")
        self.glitch(w)
        self.data_gap(w)
        self.bits(w)
        w(".endc")
        w(".end")
        return "\n".join(lines) + "\n"


def march_cb():
    m = March("march_cb", "march_cb: checkerboard written at vdd, held 0.5 us at vret in retention, read, then its "
              "inverse written and read (512 bits)", [cb(r, inverse=True) for r in range(N)])

    # power-up wake with the clock low
    m.ret = [(0.0, 1), (2.0, 1), (2.0 + TR, 0)]
    m.park(PARK)
    for r in range(N):
        m.write(r, cb(r))
    m.add()

    # retention with the clock low and stopped: VDD to vret, 0.5 us, back to vdd
    t_ret = m.edge(len(m.cycles) - 1) + 15.0
    m.ret += [(t_ret, 0), (t_ret + TR, 1)]
    t1 = t_ret + 100.0
    # the entry delay ends 28 to 96 ns after RET; the switch opens and VDD falls by t1 + 50
    m.fine = [(t_ret, t1 + 60.0)]
    m.vdd = [(0.0, "vdd"), (t1, "vdd"), (t1 + 50.0, "vret"), (t1 + 550.0, "vret"), (t1 + 600.0, "vdd")]
    t_back = t1 + 620.0
    m.clk_gaps = [(t_ret, t_back)]
    while m.edge(len(m.cycles)) < t_back:
        m.add(a=0, d=0, park=1)

    # wake in a high phase of the clock, inputs parked on a write of 0x0000 to row 0
    t_wake = m.edge(len(m.cycles) - 1) + 5.0
    m.ret += [(t_wake, 1), (t_wake + TR, 0)]
    m.park(PARK)
    m.wake_read = m.read(0, cb(0))
    for r in range(1, N):
        m.read(r, cb(r))
    for r in range(N):
        m.write(r, cb(r, inverse=True))
    for r in range(N):
        m.read(r, cb(r, inverse=True))
    m.add()
    # the first 6 ns of each write's clock-low half, where the write assist's done latch flips
    m.fine += [(m.edge(n) + T / 2 - 0.5, m.edge(n) + T / 2 + 6.1) for n, _, _ in m.writes]
    # the stops came at fs_hot, 1.2 V; at 0.8 V every corner ran through without the windows
    m.fine_vdd = 1.0
    return m


def march_aid():
    m = March("march_aid", "march_aid: each row written with its address pattern at vdd and read back (256 bits)",
              [aid(r) ^ 0xFFFF for r in range(N)])

    # power-up wake with the clock low, inputs parked on a write of 0x0000 to row 0
    m.ret = [(0.0, 1), (2.0, 1), (2.0 + TR, 0)]
    m.park(PARK)
    m.wake_read = m.read(0, 0xFFFF, counted=False)
    for r in range(N):
        m.write(r, aid(r))
    for r in range(N):
        m.read(r, aid(r))
    m.add()
    return m


class Retention(March):
    """The memory held in retention at vret from a settled state: the IP's VDD current, lines held low."""

    def text(self):
        tend = self.tend
        lines, w = self.open_deck(tend)
        w("* the switched domain starts at 0 V, where the switch leaks most")
        w(".ic v(x1.vddp)=0")
        lines_saved = [f"x1.xcore.{n}{r}" for n in ("wwl", "rwl", "hflt") for r in range(N)]
        w(".save i(VDD) v(x1.vddp) v(x1.iso) " + " ".join(f"v({n})" for n in lines_saved))
        w(OPTIONS[self.seq])
        w(".control")
        guard_before(w)
        w(f"tran 1n {tend:.3f}n 0 2n")
        guard_after(w, tend)
        names = []
        for name, a, b in self.windows:
            w(f"meas tran {name} avg i(VDD) from={a:.3f}n to={b:.3f}n")
            w(f"let {name}_na = -{name} * 1e9")
            w(f"if done & ({name} < 0)")
            w(f"  echo {name}_na = $&{name}_na")
            w("end")
            names.append(name)
        w("let iret = 0")
        for name in names:
            w(f"let iret = max(iret, {name}_na)")
        w("if done & " + " & ".join(f"({n} < 0)" for n in names))
        w("  echo i_ret_na = $&iret")
        w("end")
        a, b = self.windows[0][1], self.windows[-1][2]
        w(f"let m = (time ge {a:.3f}e-9) * (time le {b:.3f}e-9)")
        w("let hi = 0")
        for n in lines_saved:
            w(f"let hi = max(hi, vecmax(v({n}) * m))")
        w("let wl_ret_mv = hi * 1000")
        w("let vddp_ret_mv = vecmax(v(x1.vddp) * m) * 1000")
        w("if done")
        w("  echo wl_ret_mv = $&wl_ret_mv")
        w("  echo vddp_ret_mv = $&vddp_ret_mv")
        w("end")
        w(".endc")
        w(".end")
        return "\n".join(lines) + "\n"


def retention():
    m = Retention("retention", "retention: the IP's VDD current at vret, clock stopped and then running, the "
                  "periphery switched off", [0xFFFF for r in range(N)])
    m.level = "vret"
    m.seq = "gates"
    m.ret = [(0.0, 1)]
    m.windows = [("i_stopped", 150.0, 250.0), ("i_running", 300.0, 400.0)]
    m.tend = 400.0
    m.clk_gaps = [(0.0, 270.0)]
    while m.edge(len(m.cycles)) < m.tend:
        m.add(a=0, d=0, park=1)
    return m


class Wake(March):
    """Two memories woken from 0 V on the switched domain: x1 in a high phase of the clock, x2 in a low phase
    with the write assist's pulse latch leaning set as VDDP ramps."""

    def text(self):
        tend = self.edge(len(self.cycles)) + 5.0
        lines = []
        w = lines.append
        w(f"* {self.title}")
        w("* Generated by tools/march.py (make benches); not hand-written.")
        lines += HEAD + SEQ[self.seq]
        self.supplies(w)
        inputs = self.input_values()
        w("* inputs: 150 ps sources into kit buffers on VIO; each memory has its own RET and WE")
        w(self.clock(tend))
        for k, t in ((1, self.wakes[0]), (2, self.wakes[1])):
            w(f"VRET{k} RET{k}_s 0 PWL(0 {{vdd}} {t:.3f}n {{vdd}} {t + TR:.3f}n 0)")
            w(f"XIRET{k} RET{k} RET{k}_s VIO 0 sg13g2_buf_2")
        for name, values in inputs.items():
            w(self.pwl(values, name))
        for name in ["CLK"] + [k for k in inputs if k not in ("WE", "WEP")]:
            w(f"XI{name} {name} {name}_s VIO 0 sg13g2_buf_2")
        common = " ".join(["RE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N)])
        for k in (1, 2):
            self.write_enable(w, f"WE{k}", f"RDYO{k}")
            outs = " ".join([f"Q{k}_{i}" for i in range(N)] + [f"RDY{k}"])
            w(f"X{k} CLK RET{k} WE{k} {common} {outs} VDD 0 blarik")
            for i in range(N):
                w(f"XO{k}_{i} QO{k}_{i} Q{k}_{i} VLD 0 sg13g2_buf_1")
                w(f"XCq{k}_{i} Q{k}_{i} 0 cparasitic c=5f")
            w(f"XORDY{k} RDYO{k} RDY{k} VLD 0 sg13g2_buf_1")
        w("* start state: every cell of both memories, the switched domains at 0 V")
        for k in (1, 2):
            for r in range(N):
                for b in range(N):
                    q = (self.start[r] >> b) & 1
                    w(f".ic v({cell(r, b, 'q', f'x{k}')})={{{q}*vdd}} v({cell(r, b, 'qb', f'x{k}')})={{{1 - q}*vdd}}")
            w(f".ic v(x{k}.vddp)=0")
            bitlines(w, f"x{k}")
        w("* x2's pulse latch leans set: it resolves set as VDDP ramps, its worst power-up")
        w(".ic v(x2.xcore.xwa.p)=50m v(x2.xcore.xwa.pb)=0")
        lines_saved = [f"x{k}.xcore.{n}{r}" for k in (1, 2) for n in ("wwl", "rwl", "hflt") for r in range(N)]
        saves = [f"q{k}_{i}" for k in (1, 2) for i in range(N)] + ["clk", "rdy1", "rdy2", "ret1", "ret2",
                                                                      "x2.xcore.wp"]
        w(".save " + " ".join(f"v({n})" for n in lines_saved + saves))
        w(OPTIONS[self.seq])
        w(".control")
        guard_before(w)
        w("* the operating point by a 20 ns settling transient: with VDDP at 0 V, gmin stepping takes minutes")
        w("optran 0 0 0 100p 20n 0")
        w("let twk1 = -1")
        w("let twk2 = -1")
        w("* no step over 0.2 ns: with 1 ns the powering-up gates stopped the run at ss_cold (timestep too small)")
        w(f"tran 0.1n {tend:.3f}n 0 0.2n")
        guard_after(w, tend)
        w("let vh = @vsupref[dc] / 2")
        first = self.edge(self.reads[0][0])
        w(f"let m = time lt {first:.3f}e-9")
        w("let hi = 0")
        for n in lines_saved:
            w(f"let hi = max(hi, vecmax(v({n}) * m))")
        w("let wl_wake_mv = hi * 1000")
        w("let pulse_mv = vecmax(v(x2.xcore.wp) * m) * 1000")
        w("if done")
        w("  echo wl_wake_mv = $&wl_wake_mv")
        w("  echo pulse_mv = $&pulse_mv")
        w("end")
        w("* t_wake: RET falling to the first clock edge after RDY rises, the first that can take an access")
        for k in (1, 2):
            w(f"meas tran tret{k} when v(ret{k})=$&vh fall=1")
            w(f"meas tran trdy{k} when v(rdy{k})=$&vh rise=1")
            w(f"if (tret{k} > 0) & (trdy{k} > 0)")
            w(f"  meas tran tedge{k} when v(clk)=$&vh rise=1 td=$&trdy{k}")
            w(f"  let twk{k} = (tedge{k} - tret{k}) * 1e9")
            w("end")
        w("if done & (twk1 > 0)")
        w("  echo t_wake_clk_high_ns = $&twk1")
        w("end")
        w("if done & (twk2 > 0)")
        w("  echo t_wake_clk_low_ns = $&twk2")
        w("end")
        w("linearize")
        w("let dt = time[1] - time[0]")
        w("let vh = @vsupref[dc] / 2")
        w("let ok = 0")
        for k in (1, 2):
            for j, (n, row, word, counted) in enumerate(self.reads):
                ts = self.edge(n + 1) + 2.0
                w(f"let ix = floor({ts:.3f}e-9 / dt + 0.5)")
                w("let okr = 0")
                for b in range(N):
                    compare = "gt" if (word >> b) & 1 else "lt"
                    w(f"let okr = okr + (v(q{k}_{b})[ix] {compare} vh)")
                w("let ok = ok + okr")
                w(f'echo "# memory x{k}, read at {ts:.1f} ns, row {row}, expected 0x{word:04X}: $&okr of 16 bits correct"')
        w("if done")
        w("  echo bits_correct = $&ok")
        w("end")
        w(".endc")
        w(".end")
        return "\n".join(lines) + "\n"


def wake():
    words = [0x5A5A ^ (r * 0x1111) for r in range(N)]
    m = Wake("wake", "wake: two memories woken from 0 V on the switched domain, with the clock high and low, "
             "inputs parked on a write of 0x0000 to row 0, then rows 0 and 15 read (64 bits)", words)
    m.wakes = (14.0, 24.0)
    m.seq = "gates_gear"
    # park until the fourth edge only: both memories take their first access at the fourth edge (70 ns) at
    # every corner, and each idle cycle costs as much simulation time as the power-up
    m.park(PARK - 2)
    m.read(0, words[0])
    m.read(15, words[15])
    return m


def state_checks(w, rows, words, name):
    """Count the cells of ROWS that hold WORDS at the last time point, from their storage nodes."""
    w(f"let {name} = 0")
    w("let n = length(time) - 1")
    for r in rows:
        for b in range(N):
            compare = "gt" if (words[r] >> b) & 1 else "lt"
            w(f"let {name} = {name} + (v({cell(r, b, 'q')})[n] {compare} vh)")


class RetWindow(March):
    """RET swept across a write cycle (offset tret in ns from the rising edge that registers the write)."""

    def text(self):
        tend = self.tend
        lines, w = self.open_deck(tend, f".ic v(x1.vddp)={{{self.level}}}")
        saves = [cell(r, b, "q") for r in range(N) for b in range(N)]
        w(".save " + " ".join(f"v({n})" for n in saves))
        w(OPTIONS[self.seq])
        w(".control")
        guard_before(w)
        w(f"tran 0.1n {tend:.3f}n 0 1n")
        guard_after(w, tend)
        w("let vh = @vsupref[dc] / 2")
        kept = [r for r in range(N) if r not in (self.row, self.next_row)]
        state_checks(w, kept, self.start, "kept_bits")
        new = list(self.start)
        new[self.row] = self.word
        new[self.next_row] = self.next_word
        state_checks(w, [self.row], new, "row_new_bits")
        state_checks(w, [self.row], self.start, "row_old_bits")
        state_checks(w, [self.next_row], new, "next_new_bits")
        state_checks(w, [self.next_row], self.start, "next_old_bits")
        w("if done")
        for name in ("kept_bits", "row_new_bits", "row_old_bits", "next_new_bits", "next_old_bits"):
            w(f"  echo {name} = $&{name}")
        w("end")
        w(".endc")
        w(".end")
        return "\n".join(lines) + "\n"


def ret_window():
    words = [0x5A5A ^ (r * 0x1111) for r in range(N)]
    m = RetWindow("ret_window", "ret_window: RET rises tret ns after the rising edge that registers a write of row 5; "
                  "the next edge offers a write of row 9", words)
    m.row, m.word = 5, words[5] ^ 0xFFFF
    m.next_row, m.next_word = 9, words[9] ^ 0xFFFF

    # wake from a short retention (the sequencer's reset), then the write and the next one offered
    m.park(PARK)
    m.add()
    m.write(m.row, m.word)
    m.write(m.next_row, m.next_word)
    m.add()
    m.ret_param = m.edge(PARK + 1)
    m.tend = m.ret_param + 85.0
    # RET rises at tret from -1.5 to 20 ns after the edge; the entry delay ends before tend
    m.fine = [(m.ret_param - 2.0, m.tend)]
    return m


class RetEdge(March):
    """RET just after the rising edge of an access, with the sequencer in the kit's cells: a read whose edge RET
    follows by 1 ns for a pulse of tpulse ns, or a write whose edge RET follows by tret ns."""

    def text(self):
        tend = self.tend
        lines, w = self.open_deck(tend, f".ic v(x1.vddp)={{{self.level}}}")
        saves = [cell(r, b, "q") for r in range(N) for b in range(N)] + [f"q{i}" for i in range(N)]
        saves += ["rdy", "x1.iso"]
        w(".save " + " ".join(f"v({n})" for n in saves))
        w(OPTIONS[self.seq])
        w(".control")
        guard_before(w)
        w("* no step over 0.2 ns: with 1 ns the run stopped (timestep too small) as ISO rose at tt and ff_hot")
        w(f"tran 0.1n {tend:.3f}n 0 0.2n")
        guard_after(w, tend)
        w("let vh = @vsupref[dc] / 2")
        w(f"let iso_peak_pct = vecmax(v(x1.iso) * (time gt {self.ret_at:.3f}e-9)) / @vsupref[dc] * 100")
        if self.case == "read":
            state_checks(w, range(N), self.start, "kept_bits")
            w("let n = length(time) - 1")
            w("let rdy_end = v(rdy)[n] gt vh")
            self.read_sample(w)
            figures = ("read_bits", "read_rdy", "kept_bits", "rdy_end", "iso_peak_pct")
        else:
            kept = [r for r in range(N) if r != self.row]
            state_checks(w, kept, self.start, "kept_bits")
            new = list(self.start)
            new[self.row] = self.word
            state_checks(w, [self.row], new, "write_bits")
            state_checks(w, [self.row], self.start, "old_bits")
            figures = ("write_bits", "old_bits", "kept_bits", "iso_peak_pct")
        w("if done")
        for name in figures:
            w(f"  echo {name} = $&{name}")
        w("end")
        w(".endc")
        w(".end")
        return "\n".join(lines) + "\n"


    def read_sample(self, w):
        """Q and RDY at the sample time: bits of the expected word, and RDY high."""
        w("* a failed measure leaves qs at -1 V and counts no bit; a low Q rests some nV either side of 0 V")
        w("let read_bits = 0")
        for b in range(N):
            compare = "gt" if (self.word >> b) & 1 else "lt"
            w("let qs = -1")
            w(f"meas tran qs find v(q{b}) at={self.sample:.3f}n")
            w(f"let read_bits = read_bits + (qs {compare} vh) * (qs gt -0.5)")
        w("let rs = -1")
        w(f"meas tran rs find v(rdy) at={self.sample:.3f}n")
        w("let read_rdy = rs gt vh")


def edge_words():
    """Start words: each row its own, and rows 5 and 6 complementary with no row all zero."""
    words = [0x5A5A ^ (r * 0x1111) for r in range(N)]
    words[4], words[5], words[6], words[7] = 0x4444, 0xC3A5, 0x3C5A, 0x7777
    return words


def ret_read():
    words = edge_words()
    m = RetEdge("ret_read", "ret_read: a read of row 5, then a read of row 6 whose rising edge RET follows by 1 ns "
                "for tpulse ns; row 6's word on Q 2 ns after the next rising edge", words)
    m.case = "read"
    m.seq = "gates_gear"
    m.park(3)
    m.read(5, words[5])
    m.read(6, words[6])
    edge = m.edge(len(m.cycles) - 1)
    m.ret_line = (f"VRET RET_s 0 PWL(0 {{vdd}} 2n {{vdd}} 2.15n 0 {edge + 1.0:.3f}n 0 {edge + 1.15:.3f}n {{vdd}} "
                  f"{{{edge + 1.15:.3f}e-9 + tpulse * 1e-9}} {{vdd}} {{{edge + 1.3:.3f}e-9 + tpulse * 1e-9}} 0)")
    m.word = words[6]
    m.ret_at = edge + 1.0
    m.sample = edge + T + 2.0
    m.park(3)
    m.tend = edge + 95.0
    return m


def ret_write():
    words = edge_words()
    m = RetEdge("ret_write", "ret_write: RET rises tret ns after the rising edge that registers a write of 0xEDCB to "
                "row 5; the next edge offers a write of row 6", words)
    m.case = "write"
    m.seq = "gates_gear"
    m.row, m.word = 5, 0xEDCB
    m.park(3)
    m.write(m.row, m.word)
    edge = m.edge(len(m.cycles) - 1)
    m.write(6, words[6] ^ 0xFFFF)
    m.add()
    m.ret_at = edge
    m.ret_line = (f"VRET RET_s 0 PWL(0 {{vdd}} 2n {{vdd}} 2.15n 0 {{{edge:.3f}e-9 + tret * 1e-9}} 0 "
                  f"{{{edge + 0.15:.3f}e-9 + tret * 1e-9}} {{vdd}})")
    m.tend = edge + 2 * T + 2.0
    return m


class GateRace(March):
    """The top cell with its core replaced by the core's input loads: RET rises tret ns after the rising edge of a
    write, and the sequencer in the kit's cells either takes the write whole or not at all. With hold = 1 CLK
    stays high from that edge on, and the gated pulse lasts tmin. RET first falls at twake ns, which sets where
    ISO's release falls against CLK."""

    LOADS = {"AQ": "20f", "D": "10f", "RWLEN": "20f", "WWLEN": "20f", "WEN": "100f", "PRE_N": "100f",
             "LEN": "100f", "RET": "300f", "ISO": "250f"}

    def core_loads(self, w):
        pins = ([f"AQ{i}" for i in range(4)] + [f"D{i}" for i in range(N)] + [f"Q{i}" for i in range(N)]
                + ["RWLEN", "WWLEN", "WEN", "PRE_N", "LEN", "RET", "ISO", "VDDP", "VDD", "VSS"])
        w("* the core as its input loads (estimated); its read latches hold Q low")
        w(".subckt core " + " ".join(pins))
        for pin in pins:
            if pin.startswith("Q"):
                w(f"R{pin} {pin} VSS 100k")
                continue
            load = self.LOADS.get(pin.rstrip("0123456789")) if pin not in ("VDDP", "VDD", "VSS") else None
            if load:
                w(f"XC{pin} {pin} VSS cparasitic c={load}")
        w(".ends core")

    def text(self):
        tend = self.tend
        lines = [f"* {self.title}", "* Generated by tools/march.py (make benches); not hand-written."]
        w = lines.append
        lines += [HEAD[0], HEAD[3]] + SEQ[self.seq]
        self.core_loads(w)
        self.supplies(w)
        self.stimulus(w, tend)
        w("* twake as a number for the measures (read as @vtwake[dc])")
        w("Vtwake twake_node 0 {twake}")
        w("Rtwake twake_node 0 1meg")
        w(f".ic v(x1.vddp)={{{self.level}}}")
        saves = ["clk", "x1.gclk", "x1.wwlen"] + [f"x1.aq{i}" for i in range(4)] + [f"x1.dq{i}" for i in range(N)]
        w(".save " + " ".join(f"v({n})" for n in saves))
        w(OPTIONS[self.seq])
        w(".control")
        guard_before(w)
        w(f"tran 0.01n {tend:.3f}n 0 0.2n")
        guard_after(w, tend)
        self.measure(w)
        w(".endc")
        w(".end")
        return "\n".join(lines) + "\n"

    def measure(self, w):
        """The first gated pulse after the wake, the gated pulse at the write's edge, any pulse after it, and the
        row and word the sequencer holds."""
        tend = self.tend
        w("let vh = @vsupref[dc] / 2")
        w("* the first gated pulse after RET falls: its width and how late it rises after its CLK edge")
        w("let twake_s = @vtwake[dc] * 1e-9")
        w("let twk = -1")
        w("let twkf = -1")
        w("let wake_width_ns = -1")
        w("let wake_late_ns = -1")
        w("meas tran twk when v(x1.gclk)=$&vh rise=1 td=$&twake_s")
        w("if twk gt 0")
        w("  meas tran twkf when v(x1.gclk)=$&vh fall=1 td=$&twk")
        w("  let tck0 = twk - 5e-9")
        w("  meas tran tck when v(clk)=$&vh rise=1 td=$&tck0")
        w("  let wake_late_ns = (twk - tck) * 1e9")
        w("  if twkf gt twk")
        w("    let wake_width_ns = (twkf - twk) * 1e9")
        w("  end")
        w("end")
        e = self.edge(self.at)
        w("* the gated pulse of the write's edge: its width and how late it rises")
        w(f"meas tran tclk when v(clk)=$&vh rise=1 td={e - 1.0:.3f}n")
        w("let tgr = -1")
        w("let tgf = -1")
        w(f"meas tran tgr when v(x1.gclk)=$&vh rise=1 td={e - 1.0:.3f}n")
        w(f"meas tran tgf when v(x1.gclk)=$&vh fall=1 td={e - 1.0:.3f}n")
        w("let gclk_late_ns = 0")
        w("let gclk_width_ns = 0")
        w(f"let ta = {e - 0.5:.3f}e-9")
        w(f"if (tgr gt 0) & (tgr lt {e + 5.0:.3f}e-9)")
        w("  let gclk_late_ns = (tgr - tclk) * 1e9")
        w("  let gclk_width_ns = -1")
        w(f"  let ta = {tend - 1.0:.3f}e-9")
        w("  if tgf gt tgr")
        w("    let gclk_width_ns = (tgf - tgr) * 1e9")
        w("    let ta = tgf + 1e-9")
        w("  end")
        w("end")
        w("* no gated pulse after it: the next edge is not taken")
        w(f"meas tran gclk_after max v(x1.gclk) from=$&ta to={tend:.3f}n")
        w("let gclk_after_mv = gclk_after * 1000")
        w("* the registered row and word where WWLEN rises, and just before the next edge (ISO may rise later")
        w("* and reset them)")
        w("let twr = -1")
        w("let twr2 = -1")
        w(f"meas tran twr when v(x1.wwlen)=$&vh rise=1 td={e:.3f}n")
        w(f"meas tran twr2 when v(x1.wwlen)=$&vh rise=2 td={e:.3f}n")
        w(f"let tsample = {e + T - 1.0:.3f}e-9")
        for when, suffix in (("twr", "at"), ("tsample", "end")):
            w(f"let aq_{suffix} = 0")
            w(f"let dq_{suffix} = 0")
            for i in range(4 + N):
                node = f"x1.aq{i}" if i < 4 else f"x1.dq{i - 4}"
                w("let bv = 0")
                w(f"if {when} gt 0")
                w(f"  meas tran bv find v({node}) at=$&{when}")
                w("end")
                target, bit = ("aq", i) if i < 4 else ("dq", i - 4)
                w(f"let {target}_{suffix} = {target}_{suffix} + {1 << bit} * (bv gt vh)")
        w(f"let taken = (twr gt 0) & (twr2 lt 0) & (aq_at eq {self.row}) & (dq_at eq {self.word})"
          f" & (aq_end eq {self.row}) & (dq_end eq {self.word})")
        w(f"let skipped = (twr lt 0) & (aq_end eq {self.old_row}) & (dq_end eq {self.old_word})")
        w("let whole = taken | skipped")
        w("if done")
        for name in ("wake_width_ns", "wake_late_ns", "gclk_width_ns", "gclk_late_ns", "gclk_after_mv", "aq_end",
                     "dq_end", "taken", "whole"):
            w(f"  echo {name} = $&{name}")
        w("end")


def gate_race():
    m = GateRace("gate_race", "gate_race: RET rises tret ns after the rising edge that registers a write of 0xEDCB to "
                 "row 5, after a write of 0x1234 to row 10, CLK held high from that edge if hold = 1; the top cell with "
                 "the core as its loads", [0] * N)
    m.seq = "gates_gear_tight"
    m.park(3)
    m.old_row, m.old_word = 10, 0x1234
    m.write(m.old_row, m.old_word)
    m.row, m.word = 5, 0xEDCB
    m.at = len(m.cycles)
    m.write(m.row, m.word)
    m.write(3, 0x5555)
    edge = m.edge(m.at)
    m.ret_line = (f"VRET RET_s 0 PWL(0 {{vdd}} {{twake * 1e-9}} {{vdd}} {{twake * 1e-9 + 0.15e-9}} 0 "
                  f"{{{edge:.3f}e-9 + tret * 1e-9}} 0 {{{edge + 0.15:.3f}e-9 + tret * 1e-9}} {{vdd}})")
    m.held_from = edge + T / 2
    m.tend = edge + 2 * T + 3.0
    return m


class IdleHold(March):
    """An awake memory left idle for 20 us, the clock running or stopped (parameter clock), then checked."""

    def text(self):
        tend = self.tend
        lines, w = self.open_deck(tend, f".ic v(x1.vddp)={{{self.level}}}")
        saves = [cell(r, b, "q") for r in range(N) for b in range(N)] + [f"q{i}" for i in range(N)]
        saves += [f"x1.xcore.xar.vddc{r}" for r in range(N)]
        w(".save " + " ".join(f"v({n})" for n in saves))
        w(OPTIONS[self.seq])
        w(".control")
        guard_before(w)
        w(f"tran 1n {tend:.3f}n 0 5n")
        guard_after(w, tend)
        w("let vh = @vsupref[dc] / 2")
        w(f"let m = time lt {self.edge(self.reads[0][0]):.3f}e-9")
        w("let lowest = 10")
        for r in range(N):
            w(f"let lowest = min(lowest, vecmin(v(x1.xcore.xar.vddc{r}) + 10 * (1 - m)))")
        w("let vddc_min_mv = lowest * 1000")
        state_checks(w, range(N), self.start, "data_bits")
        w("if done")
        w("  echo vddc_min_mv = $&vddc_min_mv")
        w("  echo data_bits = $&data_bits")
        w("end")
        self.bits(w)
        w(".endc")
        w(".end")
        return "\n".join(lines) + "\n"


def idle_hold():
    m = IdleHold("idle_hold", "idle_hold: an awake memory idle 20 us with the clock running (clock = 1) or stopped "
                 "(clock = 0), then read", [cb(r) for r in range(N)])
    m.ret = [(0.0, 1), (2.0, 1), (2.0 + TR, 0)]
    m.park(PARK)
    start = m.edge(len(m.cycles))
    while m.edge(len(m.cycles)) < start + 20000.0:
        m.add()
    m.idle_clock = (start, m.edge(len(m.cycles)) - T)
    m.read(0, cb(0))
    m.read(15, cb(15))
    m.add()
    m.tend = m.edge(len(m.cycles)) + 5.0
    return m


def main():
    root = Path(__file__).resolve().parent.parent
    decks = {"march_cb": march_cb(), "march_aid": march_aid(), "retention": retention(), "wake": wake(), "ret_window": ret_window(), "idle_hold": idle_hold(),
             "ret_read": ret_read(), "ret_write": ret_write(), "gate_race": gate_race()}
    check = "--check" in sys.argv
    bad = 0
    for name, m in decks.items():
        path = root / "benches" / f"{name}.sp"
        text = m.text()
        if check:
            if not path.exists() or path.read_text() != text:
                print(f"{path} differs from what tools/march.py writes", file=sys.stderr)
                bad = 1
            else:
                print(f"{path.name}: as generated")
        else:
            path.write_text(text)
            print(f"wrote {path}")
    return bad


if __name__ == "__main__":
    sys.exit(main())
