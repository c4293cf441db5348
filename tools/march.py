#!/usr/bin/env python3
"""Writes the whole-circuit decks benches/march_cb.sp, benches/march_aid.sp and benches/retention.sp.

Both decks drive the whole memory (cells/blarik.spice) through a list of clock cycles; this script turns
that list into the decks' stimulus, their start state and their checks, so that the whole-circuit benches
share one timing and one set of measures. Run `make benches` after editing it; the decks say that they are generated.

Timing: period T = 20 ns, duty 50%, rising edges at t_n = T0 + n T. Inputs change 5 ns before the edge that
takes them (while the clock is low) with 150 ps edges, through kit buffers on a supply that follows VDD.
Q is sampled 2 ns after the rising edge that ends a read cycle (the latch then holds the word).
"""
import sys
from pathlib import Path

T = 20.0       # ns
T0 = 10.0      # first rising edge, ns
TR = 0.15      # input edges, ns
SETUP = 5.0    # inputs change this long before the edge that takes them, ns
N = 16         # rows and bits


def cb(row, inverse=False):
    """Checkerboard: even rows 0x5555, odd rows 0xAAAA; the inverse swaps them."""
    w = 0x5555 if (row % 2 == 0) != inverse else 0xAAAA
    return w


def aid(row):
    """Address in data: the row's 4-bit address repeated four times."""
    return row * 0x1111


class March:
    def __init__(self, name, title, start_words):
        self.name = name
        self.title = title
        self.start = start_words      # the .ic state: word of each row
        self.cycles = []              # per rising edge: dict(we, re, a, d)
        self.reads = []               # (edge index of the read, row, expected word, counted)
        self.writes = []              # (edge index, row, word)
        self.ret = []                 # (time, level) changes of RET
        self.vdd = []                 # (time, 'vdd' | 'vret') supply breakpoints
        self.wake_read = None         # index into reads of the read right after a wake
        self.clk_gaps = []            # (from, to) ns: the clock source stays low (stopped) in between
        self.windows = []             # retention: (name, from, to) ns over which the supply current is averaged
        self.tend = None              # end of the run, ns (default: 5 ns after the last edge)

    def edge(self, n):
        return T0 + n * T

    def add(self, we=0, re=0, a=0, d=0):
        self.cycles.append(dict(we=we, re=re, a=a, d=d))
        return len(self.cycles) - 1

    def write(self, row, word):
        n = self.add(we=1, a=row, d=word)
        self.writes.append((n, row, word))

    def read(self, row, word, counted=True):
        n = self.add(re=1, a=row)
        self.reads.append((n, row, word, counted))
        return len(self.reads) - 1

    # ---- deck text ----
    def pwl(self, values, name):
        """PWL text for an input whose value for edge n is values[n] (0/1), changing SETUP before the edge."""
        pts = [(0.0, values[0] if values else 0)]
        for n in range(1, len(values)):
            if values[n] != values[n - 1]:
                t = self.edge(n) - SETUP
                pts.append((t, values[n - 1]))
                pts.append((t + TR, values[n]))
        body = " ".join(f"{t:.3f}n {{{v}*vdd}}" for t, v in pts)
        return f"V{name} {name}_s 0 PWL({body})"

    def current_checks(self, w):
        """Supply current averaged over each window (nA), the larger as i_ret_na; the lowest read bitline."""
        names = []
        for name, a, b in self.windows:
            w(f"meas tran {name} avg i(VDD) from={a:.3f}n to={b:.3f}n")
            w(f"if done & ({name} < 0)")
            w(f"  let {name}_na = -{name} * 1e9")
            w(f"  echo {name}_na = $&{name}_na")
            w("end")
            names.append(name)
        cond = " & ".join(f"({n} < 0)" for n in names)
        w(f"if done & {cond}")
        w("  let iret = 0")
        for n in names:
            w(f"  let iret = max(iret, -{n} * 1e9)")
        w("  echo i_ret_na = $&iret")
        w("end")
        a = self.windows[0][1]
        b = self.windows[-1][2]
        w(f"let m = (time ge {a:.3f}e-9) * (time le {b:.3f}e-9)")
        w("let rmin = 10")
        for c in range(N):
            w(f"let r1 = vecmin(v(x1.xcore.xar.xc{c}.rbl) + 10 * (1 - m))")
            w("if r1 < rmin")
            w("  let rmin = r1")
            w("end")
        w("let rminmv = rmin * 1000")
        w("if done")
        w("  echo rbl_ret_min_mv = $&rminmv")
        w("end")

    def clock(self, tend):
        """The clock source: 50% duty, rising edges at the cycle edges, low inside every gap."""
        pts = [(0.0, 0)]
        k = 0
        while True:
            tr = T0 + k * T
            if tr >= tend:
                break
            k += 1
            if any(a <= tr - T / 2 and tr + T / 2 <= b for a, b in self.clk_gaps) or \
               any(a <= tr <= b for a, b in self.clk_gaps):
                continue
            tf = tr + T / 2
            pts += [(tr - TR / 2, 0), (tr + TR / 2, 1), (tf - TR / 2, 1), (tf + TR / 2, 0)]
        body = " ".join(f"{t:.3f}n {{{v}*vdd}}" for t, v in pts)
        return f"VCLK CLK_s 0 PWL({body})"

    def text(self):
        ncyc = len(self.cycles)
        tend = self.tend if self.tend is not None else self.edge(ncyc) + 5.0
        L = []
        w = L.append
        w(f"* {self.title}")
        w("* Generated by tools/march.py (make benches); edit the generator, not this file.")
        w("* Whole circuit on transistors: cells/blarik.spice with the sequencer rtl/seq.sv under d_cosim (Icarus).")
        if self.windows:
            w("* Prints the supply current of the whole memory (VDD, the sequencer's buffers and the clock gate")
            w("* included; the inputs' drivers are on their own supply) averaged over each window, the larger as")
            w("* i_ret_na, and rbl_ret_min_mv, the lowest read bitline in the windows. A failed measure prints nothing.")
        else:
            w("* Prints bits_correct (the reads counted), wake_bits (the row read right after a wake, whose inputs")
            w("* were parked on a write), wl_glitch_mv and wwl_data_gap_ns. A measure that fails prints nothing.")
        w('.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
        for c in ("array", "core", "blarik"):
            w(f'.include "$ROOT/cells/{c}.spice"')
        w("* the sequencer and its bridges: every delay set (a 200 ps clock-to-output stands in for the gates')")
        w('.model blarik_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=200p')
        w(".model blarik_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p")
        w(".model blarik_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p")
        # supplies
        pts = " ".join(f"{t:.3f}n {{{lvl}}}" for t, lvl in self.vdd) if self.vdd else "0 {vdd}"
        w("* VDD, and the inputs' driver supply VIO that follows it (inputs stay at a rail in retention)")
        w(f"VDD VDD 0 PWL({pts})")
        w("* the access supply as a number for the checks (read as @vsupref[dc])")
        w("Vsupref supref 0 {vdd}")
        w("Rsupref supref 0 1meg")
        w(f"VIO VIO 0 PWL({pts})")
        # stimulus
        ins = {"CLK": None, "RET": None, "WE": [c["we"] for c in self.cycles], "RE": [c["re"] for c in self.cycles]}
        for i in range(4):
            ins[f"A{i}"] = [(c["a"] >> i) & 1 for c in self.cycles]
        for i in range(N):
            ins[f"D{i}"] = [(c["d"] >> i) & 1 for c in self.cycles]
        w("* inputs: sources with 150 ps edges into the kit's buffers on VIO (a real driver and source impedance)")
        w(self.clock(tend))
        rpts = " ".join(f"{t:.3f}n {{{v}*vdd}}" for t, v in self.ret)
        w(f"VRET RET_s 0 PWL({rpts})")
        for k, v in ins.items():
            if v is not None:
                w(self.pwl(v, k))
        for k in ins:
            w(f"XI{k} {k} {k}_s VIO 0 sg13g2_buf_2")
        pins = " ".join(["CLK", "RET", "WE", "RE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N)]
                        + [f"Q{i}" for i in range(N)] + ["RDY"])
        w(f"X1 {pins} VDD 0 blarik")
        w("* outputs: each Q and RDY loaded by a kit buffer's input and 5 fF of wire")
        for i in range(N):
            w(f"XO{i} QO{i} Q{i} VDD 0 sg13g2_buf_1")
            w(f"XCq{i} Q{i} 0 cparasitic c=5f")
        w("XORDY RDYO RDY VDD 0 sg13g2_buf_1")
        # start state
        w("* start state of every cell (Q of row r, bit b; QB the complement)")
        for r in range(N):
            for b in range(N):
                q = (self.start[r] >> b) & 1
                w(f".ic v(x1.xcore.xar.xc{b}.xb{r}.q)={{{q}*vdd}} v(x1.xcore.xar.xc{b}.xb{r}.qb)={{{1-q}*vdd}}")
        saves = [f"q{i}" for i in range(N)] + [f"x1.xcore.wwl{r}" for r in range(N)] + [f"x1.xcore.rwl{r}" for r in range(N)]
        saves += ["x1.xcore.xar.xc0.wbl", "x1.xcore.xar.xc1.wbl"]
        if self.windows:
            saves = [f"x1.xcore.xar.xc{c}.rbl" for c in range(N)] + ["q0"]
        w(".save " + " ".join(f"v({s})" for s in saves) + (" i(VDD)" if self.windows else ""))
        w(".options klu")
        w(".control")
        # print step 0.1 ns (the grid that the bit checks sample), largest internal step 1 ns
        w(f"tran 0.1n {tend:.3f}n 0 1n")
        w("let vsup = @vsupref[dc]")
        w("let vh = vsup / 2")
        w("let wth = 0.1 * vsup")
        # a transient that ngspice stopped early gives no figure: every echo of a figure waits on this flag
        w("let tlast = time[length(time) - 1]")
        w(f"let done = tlast ge {tend - 1.0:.3f}e-9")
        w('echo "# transient ended at $&tlast s"')
        if self.windows:
            self.current_checks(w)
            w(".endc")
            w(".end")
            return "\n".join(L) + "\n"
        # wordline glitch: each row's WWL and RWL outside the cycles that address that row; a read wordline
        # falls through the decoder up to 2 ns after the next rising edge, so each window runs 4 ns past it
        w("let gl = 0")
        w("let m = time * 0")
        for r in range(N):
            wins = []
            for n, c in enumerate(self.cycles):
                if (c["we"] or c["re"]) and c["a"] == r:
                    wins.append((self.edge(n), self.edge(n + 1) + 4.0))
            mask = " + ".join(f"(time ge {a:.3f}e-9) * (time lt {b:.3f}e-9)" for a, b in wins) or "0"
            w(f"let m = 1 - ({mask})")
            for wl in ("wwl", "rwl"):
                w(f"let g1 = vecmax(v(x1.xcore.{wl}{r}) * m)")
                w("if g1 > gl")
                w("  let gl = g1")
                w("end")
        w("let glmv = gl * 1000")
        w("if done")
        w("  echo wl_glitch_mv = $&glmv")
        w("end")
        # written row's WWL low before the next change on the bitlines (consecutive writes only)
        pairs = [(a, b) for a, b in zip(self.writes, self.writes[1:]) if b[0] == a[0] + 1]
        if pairs:
            w("let gap = 1")
            w("let ngap = 0")
            for (n, row, word), (n2, row2, word2) in pairs:
                col = 0 if ((word ^ word2) & 1) else 1
                td = self.edge(n) + T / 2
                tnext = self.edge(n2) - 1.0
                w(f"meas tran twl when v(x1.xcore.wwl{row})=$&wth fall=1 td={td:.3f}n")
                w(f"meas tran tbl when v(x1.xcore.xar.xc{col}.wbl)=$&vh cross=1 td={tnext:.3f}n")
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
        w("linearize")  # uniform time grid for indexed sampling; a new plot, so the levels are taken again
        w("let dt = time[1] - time[0]")
        w("let vsup = @vsupref[dc]")
        w("let vh = vsup / 2")
        w("let tlast = time[length(time) - 1]")
        w(f"let done = tlast ge {tend - 1.0:.3f}e-9")
        # bit checks
        w("let ok = 0")
        w("let okw = 0")
        w("let nq = 0")
        for k, (n, row, word, counted) in enumerate(self.reads):
            ts = self.edge(n + 1) + 2.0
            w(f"let ix = floor({ts:.3f}e-9 / dt + 0.5)")
            w("let okr = 0")
            for b in range(N):
                bit = (word >> b) & 1
                cmp = "gt" if bit else "lt"
                expr = f"(v(q{b})[ix] {cmp} vh)"
                w(f"let okr = okr + {expr}")
            if counted:
                w("let ok = ok + okr")
            if k == self.wake_read:
                w("let okw = okr")
            # a comment line for the log: which read lost bits (not a figure)
            w(f'echo "# read {k} at {ts:.1f} ns, row {row}, expected 0x{word:04X}: $&okr of 16 bits correct"')
        w("if done")
        w("  echo bits_correct = $&ok")
        if self.wake_read is not None:
            w("  echo wake_bits = $&okw")
        w("end")
        w(".endc")
        w(".end")
        return "\n".join(L) + "\n"


def march_cb():
    m = March("march_cb", "march_cb: checkerboard written at 0.8 V, held 0.5 us at vret in retention, read at 0.8 V, "
              "then its inverse written and read (512 bits)", [cb(r, inverse=True) for r in range(N)])
    m.ret.append((0.0, 1))
    m.ret.append((2.0, 1))
    m.ret.append((2.0 + TR, 0))             # wake at power-up, clock low
    m.add()                                   # edge 0: the wake edge, no access
    for r in range(N):
        m.write(r, cb(r))
    m.add()                                   # an idle edge: the last write has ended
    # retention: RET rises with the clock low; then VDD to vret, held 0.5 us, back to vdd
    n = len(m.cycles)
    t_ret = m.edge(n - 1) + 15.0
    m.ret.append((t_ret, 0))
    m.ret.append((t_ret + TR, 1))
    t1 = t_ret + 20.0
    m.vdd = [(0.0, "vdd"), (t1, "vdd"), (t1 + 50.0, "vret"), (t1 + 550.0, "vret"), (t1 + 600.0, "vdd")]
    # idle edges through the hold (the clock keeps running; the gate blocks it)
    t_back = t1 + 620.0
    while m.edge(len(m.cycles)) < t_back:
        m.add(we=1, a=0, d=0)                 # inputs parked on a write of 0x0000 to row 0
    # RET falls in a high phase of the clock, inputs still parked on the write (the stale-edge case)
    n = len(m.cycles)
    t_wake = m.edge(n - 1) + 5.0
    m.ret.append((t_wake, 1))
    m.ret.append((t_wake + TR, 0))
    m.add(we=1, a=0, d=0)                     # the first rising edge after wake: no access, inputs parked
    m.wake_read = m.read(0, cb(0))            # row 0 must still hold its checkerboard word
    for r in range(1, N):
        m.read(r, cb(r))
    for r in range(N):
        m.write(r, cb(r, inverse=True))
    for r in range(N):
        m.read(r, cb(r, inverse=True))
    m.add()
    return m


def march_aid():
    m = March("march_aid", "march_aid: each row written with its address pattern at 0.8 V and read back (256 bits)",
              [aid(r) ^ 0xFFFF for r in range(N)])
    m.vdd = [(0.0, "vdd")]
    m.ret.append((0.0, 1))
    m.ret.append((2.0, 1))
    m.ret.append((2.0 + TR, 0))               # wake, clock low, inputs parked on a write of 0x0000 to row 0
    m.add(we=1, a=0, d=0)                     # edge 0: the wake edge, no access
    m.wake_read = m.read(0, 0xFFFF, counted=False)   # row 0 still holds its start word
    for r in range(N):
        m.write(r, aid(r))
    for r in range(N):
        m.read(r, aid(r))
    m.add()
    return m


def retention():
    m = March("retention", "retention: supply current in retention at vret, from a read of a row of ones (every "
              "read bitline discharged) into RET, with the clock stopped and then running",
              [0xFFFF for r in range(N)])
    m.ret += [(0.0, 1), (2.0, 1), (2.0 + TR, 0)]
    m.add()                                   # edge 0: the wake edge
    m.read(5, 0xFFFF, counted=False)          # edge 1: a read of ones; every RBL falls in the low phase
    # RET rises 6 ns into that low phase, with RBL low, SO high and LEN high
    t_ret = m.edge(1) + T / 2 + 6.0
    m.ret += [(t_ret, 0), (t_ret + TR, 1)]
    t1 = t_ret + 20.0
    m.vdd = [(0.0, "vdd"), (t1, "vdd"), (t1 + 50.0, "vret")]
    # the clock stops low from the retention entry until the first window has been measured
    t_w1 = t1 + 50.0 + 400.0
    m.clk_gaps = [(t_ret + 4.0, t_w1 + 100.0)]
    m.windows = [("i_stopped", t_w1, t_w1 + 100.0), ("i_running", t_w1 + 200.0, t_w1 + 300.0)]
    m.tend = t_w1 + 300.0
    while m.edge(len(m.cycles)) < m.tend:
        m.add(we=1, a=0, d=0)                 # inputs parked on a write while in retention
    return m


def main():
    root = Path(__file__).resolve().parent.parent
    out = {"march_cb": march_cb(), "march_aid": march_aid(), "retention": retention()}
    check = "--check" in sys.argv
    bad = 0
    for name, m in out.items():
        p = root / "benches" / f"{name}.sp"
        txt = m.text()
        if check:
            if not p.exists() or p.read_text() != txt:
                print(f"{p} differs from what tools/march.py writes", file=sys.stderr)
                bad = 1
        else:
            p.write_text(txt)
    return bad


if __name__ == "__main__":
    sys.exit(main())
