"""Sequencer synthesis check"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def synth():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the check can't run")
    script = "read_slang rtl/seq.sv; synth -top seq; stat"
    run = subprocess.run(["yosys", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def test_seq_synthesises_without_latches():
    log = synth()
    assert "DLATCH" not in log.upper().replace("DLATCH PASS", "")
    # the 23 state bits: woke, rd, wr, aq[3:0], dq[15:0] (a flop lost to optimisation would show here);
    # yosys prints its statistics twice, so only the last table is read
    last = log[log.rindex("Printing statistics"):]
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+", last, re.M))
    assert flops == 23, f"expected 23 flip-flops, synthesis kept {flops}"
