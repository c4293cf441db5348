"""The gate_balance deck's bisection and judging, run on stand-ins with known answers: benches/gate_balance.sp
itself, with its includes left out and the clock gate, the sequencer and the kit's cells replaced by
behavioural sources. The stand-in gate samples RET 0.5 ns before the edge under test, so its balance point is
RET 0.5 ns before the edge."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gate_balance.sp"
WORD = [1, 1, 0, 1, 0, 0] + [(0xEDCB >> i) & 1 for i in range(16)]
OUTS = ["wwlen", "aq0", "aq1", "aq2", "aq3", "rwlen"] + [f"dq{i}" for i in range(16)]

# m follows RET until 14.5 ns and holds it after; GCLK is the pulse from 15.5 to 25.5 ns, gated by m
GATE = """.subckt clkgate CLK RET ISO GCLK REQ VDD VSS
Bm 0 m I = (time < 14.5e-9) ? (v(RET) - v(m))*0.1 : 0
Cm m 0 1p
Rm m 0 1g
Vpul pul 0 PWL(0 0 15.45n 0 15.55n 0.8 25.45n 0.8 25.55n 0)
Bg GCLK 0 V = {gclk}
Bx1 x1 0 V = (v(m) < 0.4) ? 0 : 0.8
Bx2 x2 0 V = 0.8 - v(x1)
Rreq REQ 0 1k
.ends clkgate
"""

# k charges while GCLK is above half the supply and never discharges: the sequencer took the edge
SEQ_PORTS = ("CLK RET WE RE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) +
             " PRE_N RWLEN WWLEN WEN LEN AQ0 AQ1 AQ2 AQ3 " + " ".join(f"DQ{i}" for i in range(16)) + " RDY VDD VSS")
CELLS = """.subckt sg13g2_buf_1 X A VDD VSS
R1 X A 10
.ends
.subckt sg13g2_buf_2 X A VDD VSS
R1 X A 10
.ends
.subckt sg13g2_buf_4 X A VDD VSS
R1 X A 10
.ends
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
R1 X A 10
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
R1 X A 10
.ends
.subckt cparasitic 1 2 c=1f
C1 1 2 {c}
.ends
"""


def seq(wrong_bit=None):
    lines = [f".subckt seq {SEQ_PORTS}", "Bk 0 k I = (v(CLK) > 0.4) ? 1e-3 : 0", "Ck k 0 1p", "Rk k 0 1g"]
    for name, bit in zip(OUTS, WORD):
        if name == wrong_bit:
            bit = 1 - bit
        lines.append(f"B{name} {name.upper()} 0 V = (v(k) > 0.4) ? {0.8 * bit} : 0")
    for name in ["PRE_N", "WEN", "LEN", "RDY"]:
        lines.append(f"R{name} {name} 0 1k")
    lines.append(".ends seq")
    return "\n".join(lines) + "\n"


def run(tmp_path, gclk, wrong_bit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the check can't run")
    deck = DECK.read_text()
    deck = "\n".join(l for l in deck.splitlines() if not l.lower().startswith(".include"))
    title, body = deck.split("\n", 1)
    text = "\n".join([title, ".param vdd=0.8", ".param thigh=10", GATE.replace("{gclk}", gclk), seq(wrong_bit),
                      CELLS, body])
    path = tmp_path / "gate_balance.sp"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(bal_\w+) = (-?[0-9.eE+-]+)\s*$", log, re.M)}
    return values, log


def test_a_clean_gate_bisects_to_its_balance_point(tmp_path):
    print("a gate that passes the whole pulse where RET was low at 14.5 ns and none where it was high")
    values, log = run(tmp_path, "(v(m) < 0.4) ? v(pul) : 0")
    assert values.get("bal_runs") == 24, log[-3000:]
    assert values["bal_runts"] == 0 and values["bal_mixed"] == 0 and values["bal_undecided"] == 0
    assert values["bal_step_fs"] < 1
    # m follows RET with a 10 ps time constant, so the balance lies about 10 ps further from the edge
    assert abs(values["bal_ret_ps"] - 510) < 5
    assert abs(values["bal_width_ns"] - 9.92) < 0.05
    assert abs(values["bal_late_ns"] - 0.5) < 0.05


def test_a_partial_pulse_at_the_balance_point_counts_as_a_runt(tmp_path):
    print("a gate whose pulse is as high as RET was low at 14.5 ns: partial pulses near the balance point")
    values, log = run(tmp_path, "v(pul) * max(0, min(1, 1 - v(m)/0.8))")
    assert values.get("bal_runs") == 24, log[-3000:]
    assert values["bal_runts"] > 0


def test_a_split_write_counts(tmp_path):
    print("a sequencer that takes DQ0 wrong wherever it takes the write")
    values, log = run(tmp_path, "(v(m) < 0.4) ? v(pul) : 0", wrong_bit="dq0")
    assert values.get("bal_runs") == 24, log[-3000:]
    assert values["bal_runts"] == 0 and values["bal_mixed"] > 0


def test_a_gate_that_never_pulses_prints_no_figure(tmp_path):
    print("no pulse even with RET after the edge: run 1 is against its expected outcome")
    values, log = run(tmp_path, "0")
    assert "bal_runs" not in values and "bal_runts" not in values, log[-3000:]
    assert "1 runs 0 and 1 against their expected outcome" in log
