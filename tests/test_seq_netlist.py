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


# routed netlist: tests/cases/seq_routed.v, written in the form of the flow's 6_final.v
ROUTED_CASE = ROOT / "tests" / "cases" / "seq_routed.v"


def write_routed(source, out):
    run = subprocess.run([sys.executable, str(TOOL), "--routed", str(source), str(out)],
                         capture_output=True, text=True, timeout=300)
    return run, out.read_text() if run.returncode == 0 else ""


def instances(text):
    """Each instance as its kit cell and a map from the cell's pins to nodes."""
    pins = seq_netlist.kit_pins()
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found.append((words[-1], dict(zip(pins[words[-1]], words[1:-1]))))
    return found


def driver(found, node):
    drivers = [(kind, pins) for kind, pins in found if pins.get("X", pins.get("Y", pins.get("Q"))) == node]
    assert len(drivers) == 1, (node, drivers)
    return drivers[0]


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the check can't run")
    print("reading the routed case")
    run, text = write_routed(ROUTED_CASE, tmp_path_factory.mktemp("routed") / "seq_gates.spice")
    assert run.returncode == 0, run.stdout + run.stderr
    return text


def test_routed_netlist_keeps_the_pin_order(routed):
    header = next(line for line in routed.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["seq"] + PORTS
    assert routed.rstrip().endswith(".ends seq")


def test_routed_netlist_drops_only_physical_cells(routed):
    kinds = sorted(kind for kind, _ in instances(routed))
    assert kinds == sorted(["sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_buf_1",
                            "sg13g2_buf_1", "sg13g2_buf_1", "sg13g2_buf_1", "sg13g2_buf_1",
                            "sg13g2_dlygate4sd3_1", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_1",
                            "sg13g2_tiehi", "sg13g2_and2_1"])


def test_routed_netlist_keeps_the_inserted_buffers_in_place(routed):
    found = instances(routed)
    # register aq[2]: input buffer from A2, output buffer to AQ2, clock through the tree's buffer
    kind, buffer_out = driver(found, "AQ2")
    assert kind == "sg13g2_buf_1"
    kind, flop = driver(found, buffer_out["A"])
    assert kind == "sg13g2_dfrbpq_1"
    assert driver(found, flop["D"]) == ("sg13g2_buf_1", {"X": flop["D"], "A": "A2", "VDD": "VDD", "VSS": "VSS"})
    assert driver(found, flop["CLK"])[0] == "sg13g2_buf_4"
    assert driver(found, flop["CLK"])[1]["A"] == "CLK"
    # reset through the input buffer and an inverter, hold delay on WE
    kind, inverter = driver(found, flop["RESET_B"])
    assert kind == "sg13g2_inv_1"
    assert driver(found, inverter["A"])[1]["A"] == "RET"
    assert any(kind == "sg13g2_dlygate4sd3_1" and pins["A"] == "WE" for kind, pins in found)


def test_routed_netlist_ties_and_open_outputs(routed):
    found = instances(routed)
    # the tie cell drives woke's D; woke drives RDY through its buffer
    kind, buffer_out = driver(found, "RDY")
    kind, woke = driver(found, buffer_out["A"])
    assert kind == "sg13g2_dfrbpq_1"
    tie = [pins for kind, pins in found if kind == "sg13g2_tiehi"]
    assert tie == [{"L_HI": woke["D"], "VDD": "VDD", "VSS": "VSS"}]
    # the clock tree's dummy load keeps its cell and an output node of its own
    loads = [pins for kind, pins in found if kind == "sg13g2_inv_1" and pins["Y"].startswith("open_")]
    assert len(loads) == 1 and routed.count(loads[0]["Y"]) == 1


def test_routed_netlist_buffers_an_assigned_output(routed):
    assert re.search(r"^X\d+ WEN WWLEN VDD VSS sg13g2_buf_1$", routed, re.M)


def test_routed_netlist_garbled_fails_clearly(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the check can't run")
    text = ROUTED_CASE.read_text()
    cases = {
        "missing": (tmp_path / "absent.v", "no routed netlist"),
        "truncated": (text[: len(text) // 2], "could not read"),
        "foreign cell": (text.replace("sg13g2_and2_1 _11_", "other_and2 _11_"), "could not read"),
        "open input": (text.replace(".D(net5),", ""), "pin D is not connected"),
    }
    for name, (content, message) in cases.items():
        print(f"garbled case: {name}")
        if isinstance(content, Path):
            source = content
        else:
            source = tmp_path / f"{name.replace(' ', '_')}.v"
            source.write_text(content)
        run, _ = write_routed(source, tmp_path / name.replace(" ", "_") / "seq_gates.spice")
        assert run.returncode != 0, name
        assert message in run.stdout + run.stderr, (name, run.stdout + run.stderr)
