"""Whole-circuit decks print no figure from a transient that stopped early."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import march  # noqa: E402


def deck(tmp_path, stop_ns):
    """A stand-in for the whole circuit: Q pins as sources holding 0x5555; the march's guard and bit check."""
    m = march.March("guard", "guard", [0] * march.N)
    m.read(0, 0x5555)
    tend = m.edge(len(m.cycles)) + 5.0
    lines = ["* guard test: sources in place of the memory", "Vsupref supref 0 0.8", "Rsupref supref 0 1meg"]
    for b in range(march.N):
        level = 0.8 if (0x5555 >> b) & 1 else 0.0
        lines.append(f"VQ{b} q{b} 0 PWL(0 {level} 1u {level})")
        lines.append(f"RQ{b} q{b} 0 1k")
    lines.append(".control")
    march.guard_before(lines.append)
    if stop_ns is not None:
        lines.append(f"stop when time > {stop_ns}n")
    lines.append(f"tran 0.1n {tend:.3f}n 0 1n")
    march.guard_after(lines.append, tend)
    m.bits(lines.append)
    lines += [".endc", ".end"]
    path = tmp_path / "guard.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the check can't run")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True,
                            timeout=120)
    return result.stdout + result.stderr


def test_full_run_prints_its_figures(tmp_path):
    print("running the guard deck to its end")
    log = run(deck(tmp_path, None))
    assert re.search(r"^bits_correct = 16\b", log, re.M), log[-2000:]
    ended = re.search(r"transient ended at ([0-9.eE+-]+) s", log)
    assert ended and abs(float(ended.group(1)) - 35e-9) < 1e-12, log[-2000:]


def test_stopped_run_prints_no_figure(tmp_path):
    print("running the guard deck with a stop at 20 ns")
    log = run(deck(tmp_path, 20))
    ended = re.search(r"transient ended at ([0-9.eE+-]+) s", log)
    assert ended, log[-2000:]
    assert float(ended.group(1)) < 25e-9
    assert not re.search(r"^bits_correct\s*=", log, re.M), log[-2000:]
