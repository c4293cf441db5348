"""The RET decks' measures on sources with known answers: the gate race's outcome and the read sample."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import march  # noqa: E402


def pwl(node, points, level=0.8, low=0.0):
    """A source from (time in ns, 0 or 1) points, with 100 ps edges; a 0 sits at LOW volts."""
    body = [(0.0, points[0][1])]
    for t, v in points[1:]:
        body += [(t, body[-1][1]), (t + 0.1, v)]
    return f"V{node} {node} 0 PWL(" + " ".join(f"{t:.3f}n {v * level if v else low}" for t, v in body) + ")"


def word_points(before, after, at, bit):
    return [(0.0, (before >> bit) & 1), (at, (after >> bit) & 1)]


def run(tmp_path, lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the check can't run")
    path = tmp_path / "standin.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", log, re.M)}, log


def gate_deck(tmp_path, gclk, wwlen, aq, dq):
    """The gate race's measure on sources: CLK's edges, GCLK and WWLEN pulses, and the registered row and word
    switching at 91 ns from (before, after)."""
    m = march.gate_race()
    edge = m.edge(m.at)
    lines = ["* gate race measure: sources in place of the top cell", "Vsupref supref 0 0.8", "Rsupref supref 0 1meg",
             "Vtwake twake_node 0 2", "Rtwake twake_node 0 1meg",
             pwl("clk", [(0.0, 0), (edge - 20, 1), (edge - 10, 0), (edge, 1), (edge + 10, 0), (edge + 20, 1)]),
             "X1 standin", ".subckt standin", pwl("gclk", gclk), pwl("wwlen", wwlen)]
    for i in range(4):
        lines.append(pwl(f"aq{i}", word_points(aq[0], aq[1], edge + 1, i)))
    for i in range(march.N):
        lines.append(pwl(f"dq{i}", word_points(dq[0], dq[1], edge + 1, i)))
    lines += [".ends standin", ".control"]
    march.guard_before(lines.append)
    lines.append(f"tran 0.05n {m.tend:.3f}n 0 0.2n")
    march.guard_after(lines.append, m.tend)
    m.measure(lines.append)
    lines += [".endc", ".end"]
    return m, edge, run(tmp_path, lines)


def test_gate_race_takes_a_whole_write(tmp_path):
    print("a whole gated pulse 0.5 ns late, one WWLEN rise, row 5 and 0xEDCB registered")
    m = march.gate_race()
    edge = m.edge(m.at)
    _, _, (values, log) = gate_deck(tmp_path, [(0.0, 0), (edge + 0.5, 1), (edge + 10.5, 0)],
                                    [(0.0, 0), (edge + 11, 1)], (m.old_row, m.row), (m.old_word, m.word))
    assert values.get("taken") == 1 and values.get("whole") == 1, log[-3000:]
    assert abs(values["wake_width_ns"] - 10.0) < 0.05 and abs(values["wake_late_ns"] - 0.5) < 0.05
    assert abs(values["gclk_width_ns"] - 10.0) < 0.05
    assert abs(values["gclk_late_ns"] - 0.5) < 0.05
    assert values["gclk_after_mv"] < 1


def test_gate_race_skips_a_write_whole(tmp_path):
    print("no gated pulse, no WWLEN, row 10 and 0x1234 kept")
    m = march.gate_race()
    _, _, (values, log) = gate_deck(tmp_path, [(0.0, 0)], [(0.0, 0)], (m.old_row, m.old_row),
                                    (m.old_word, m.old_word))
    assert values.get("taken") == 0 and values.get("whole") == 1, log[-3000:]
    assert values["gclk_width_ns"] == 0


def test_gate_race_fails_a_mixed_row_and_a_second_pulse(tmp_path):
    print("row 4 where 5 was registered: a split capture")
    m = march.gate_race()
    edge = m.edge(m.at)
    _, _, (values, log) = gate_deck(tmp_path, [(0.0, 0), (edge + 0.5, 1), (edge + 10.5, 0)],
                                    [(0.0, 0), (edge + 11, 1)], (m.old_row, 4), (m.old_word, m.word))
    assert values.get("whole") == 0, log[-3000:]

    print("a gated pulse at the next edge as well")
    _, _, (values, log) = gate_deck(tmp_path, [(0.0, 0), (edge + 0.5, 1), (edge + 10.5, 0), (edge + 20.5, 1),
                                               (edge + 30.5, 0)],
                                    [(0.0, 0), (edge + 11, 1)], (m.old_row, m.row), (m.old_word, m.word))
    assert values["gclk_after_mv"] > 700, log[-3000:]

    print("two WWLEN rises")
    _, _, (values, log) = gate_deck(tmp_path, [(0.0, 0), (edge + 0.5, 1), (edge + 10.5, 0)],
                                    [(0.0, 0), (edge + 11, 1), (edge + 13, 0), (edge + 15, 1)],
                                    (m.old_row, m.row), (m.old_word, m.word))
    assert values.get("taken") == 0 and values.get("whole") == 0, log[-3000:]


def read_deck(tmp_path, word, rdy, low=0.0, missing=()):
    """The read sample on sources: Q holds WORD and RDY holds RDY from 1 ns before the sample time; a low Q sits
    at LOW volts, and the bits in MISSING have no Q node, so their measure fails."""
    m = march.ret_read()
    lines = ["* read sample: sources in place of the memory", "Vsupref supref 0 0.8", "Rsupref supref 0 1meg"]
    for b in range(march.N):
        if b in missing:
            continue
        lines.append(pwl(f"q{b}", [(0.0, 1 - ((word >> b) & 1)), (m.sample - 1, (word >> b) & 1)], low=low))
    lines.append(pwl("rdy", [(0.0, 0), (m.sample - 1, rdy)]))
    lines.append(".control")
    lines.append(f"tran 0.05n {m.sample + 3:.3f}n 0 0.2n")
    lines.append("let vh = @vsupref[dc] / 2")
    m.read_sample(lines.append)
    lines += ["echo read_bits = $&read_bits", "echo read_rdy = $&read_rdy", ".endc", ".end"]
    return m, run(tmp_path, lines)


def test_read_sample_counts_the_word_and_rdy(tmp_path):
    print("Q holds row 6's word, RDY high")
    m = march.ret_read()
    _, (values, log) = read_deck(tmp_path, m.word, 1)
    assert values.get("read_bits") == 16 and values.get("read_rdy") == 1, log[-3000:]

    print("Q holds the complement (the word read before it), RDY low")
    _, (values, log) = read_deck(tmp_path, m.word ^ 0xFFFF, 0)
    assert values.get("read_bits") == 0 and values.get("read_rdy") == 0, log[-3000:]

    print("three bits wrong")
    _, (values, log) = read_deck(tmp_path, m.word ^ 0x0109, 1)
    assert values.get("read_bits") == 13, log[-3000:]


def test_read_sample_counts_a_low_q_just_below_0_v_and_not_a_failed_measure(tmp_path):
    print("the low bits of the word at -2.1 nV, as the run at ss_cold, tpulse 4 gave them")
    m = march.ret_read()
    _, (values, log) = read_deck(tmp_path, m.word, 1, low=-2.1e-9)
    assert values.get("read_bits") == 16, log[-3000:]

    print("no Q node for bits 1 (a 1 of the word) and 0 (a 0): their measures fail and count nothing")
    _, (values, log) = read_deck(tmp_path, m.word, 1, missing=(0, 1))
    assert values.get("read_bits") == 14, log[-3000:]
