"""tools/seq_netlist.py: the sequencer in the kit's cells, with the ports that cells/blarik.spice wires."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "seq_netlist.py"
sys.path.insert(0, str(ROOT / "tools"))
import seq_netlist  # noqa: E402

PORTS = (["CLK", "RET", "WE", "RE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
         + ["PRE_N", "RWLEN", "WWLEN", "WEN", "LEN"] + [f"AQ{i}" for i in range(4)] + [f"DQ{i}" for i in range(16)]
         + ["RDY", "VDD", "VSS"])


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the check can't run")
    out = tmp_path_factory.mktemp("seq") / "seq_gates.spice"
    print("synthesising rtl/seq.sv")
    run = subprocess.run([sys.executable, str(TOOL), str(out)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return out.read_text()


def test_ports_in_the_order_blarik_wires(netlist):
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == PORTS


def test_every_state_bit_is_a_kit_flop_with_reset(netlist):
    flops = re.findall(r"^X\d+ .* sg13g2_dfrbpq_1$", netlist, re.M)
    assert len(flops) == 23


def test_every_instance_is_a_kit_cell_with_its_pin_count(netlist):
    pins = seq_netlist.kit_pins()
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            assert words[-1] in pins, line
            assert len(words) - 2 == len(pins[words[-1]]), line


def test_outputs_sharing_a_net_get_their_own_driver(netlist):
    # len and rwlen are one function: RWLEN must be buffered from LEN, not shorted to it
    assert re.search(r"^X\d+ RWLEN LEN VDD VSS sg13g2_buf_1$", netlist, re.M)


def test_garbled_mapping_fails_clearly(tmp_path):
    with pytest.raises(SystemExit, match="lacks the ports"):
        seq_netlist.netlist({"modules": {"seq": {"ports": {}, "cells": {}}}})
    bad = {"modules": {"seq": {"ports": {p: {"direction": "input", "bits": [2]} for p in seq_netlist.PORTS},
                               "cells": {"u1": {"type": "nokit_inv", "connections": {}}}}}}
    with pytest.raises(SystemExit, match="does not hold"):
        seq_netlist.netlist(json.loads(json.dumps(bad)))
