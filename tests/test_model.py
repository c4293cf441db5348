"""Tests of the Blarik model (model/blarik.py) and the model bench's readers (model/bench.py, model/spice.py).

Known answers, by hand:

Bit failure, margins in V, supplies 0.45 and 0.8 V with mu_SNM 0.10 and 0.20, sigma_SNM 0.02 and 0.04:
    at 0.6 V (3/7 of the way) mu = 0.142857, sigma = 0.028571, mu/sigma = 5: Phi(-5) = 2.8665e-7
    write margin mu 0.2, sigma 0.05: Phi(-4) = 3.1671e-5
    p(0.6) = 3.19577e-5 (sigma halved: 1.3e-6 + 3.2e-16; sign swapped: about 2)

Read access: t_WL 0.1 ns, C_RBL 20 fF, VDD 0.8 V, V_M 0.4 V, I_read 10 uA, I_keep 1 uA, I_leak -2 nA
(each unselected stack sinks 2 nA), t_sense 0.3 ns:
    I_read - I_keep - 15 I_leak = 10 - 1 + 0.03 = 9.03 uA
    C (VDD - V_M) / 9.03 uA = 20 fF x 0.4 V / 9.03 uA = 0.885936 ns
    t = 0.1 + 0.885936 + 0.3 = 1.285936 ns (keeper sign swapped: 1.1271 ns; factor 2 in C: 2.1719 ns)

Leakage: I = 5 pA exp(V/0.9 V) exp((T - 27)/20 C) is fitted back exactly.
"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import blarik  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ---- bit failure ----

def test_phi_known_values():
    assert blarik.phi(0.0) == pytest.approx(0.5)
    assert blarik.phi(-1.959964) == pytest.approx(0.025, rel=1e-5)
    assert blarik.phi(-5.0) == pytest.approx(2.8665e-7, rel=1e-4)


def test_bit_failure_at_known_margins():
    p = blarik.bit_failure(0.6, [0.45, 0.8], [0.10, 0.20], [0.02, 0.04], 0.2, 0.05)
    assert p == pytest.approx(3.19577e-5, rel=1e-4)


def test_bit_failure_takes_each_margin_at_its_own_supply():
    # sigma 25 mV at both supplies; mu 0.142857 V at 0.6 V one way (ratio 5.714), 0.157143 V the other (6.286)
    rising = blarik.bit_failure(0.6, [0.45, 0.8], [0.10, 0.20], [0.025, 0.025], 1.0, 0.01)
    falling = blarik.bit_failure(0.6, [0.45, 0.8], [0.20, 0.10], [0.025, 0.025], 1.0, 0.01)
    assert rising == pytest.approx(blarik.phi(-5.714286), rel=1e-5)
    assert falling == pytest.approx(blarik.phi(-6.285714), rel=1e-5)
    assert rising > 10 * falling


def test_bit_failure_outside_the_measured_supplies_fails():
    with pytest.raises(blarik.ModelError, match="outside the measured supplies"):
        blarik.bit_failure(0.4, [0.45, 0.8], [0.1, 0.2], [0.02, 0.04], 0.2, 0.05)


def test_bit_failure_needs_a_positive_sigma():
    with pytest.raises(blarik.ModelError, match="sigma"):
        blarik.bit_failure(0.6, [0.45, 0.8], [0.1, 0.2], [0.02, 0.04], 0.2, 0.0)


# ---- read access ----

def test_read_access_hand_computed():
    t = blarik.read_access(0.1e-9, 20e-15, 0.8, 0.4, 10e-6, 1e-6, -2e-9, 0.3e-9)
    assert t == pytest.approx(1.285936e-9, rel=1e-6)


def test_read_access_keeper_stronger_than_stack_fails():
    with pytest.raises(blarik.ModelError, match="does not overcome"):
        blarik.read_access(0.1e-9, 20e-15, 0.8, 0.4, 1e-6, 1.5e-6, 0.0, 0.3e-9)


def test_swing_mean_of_a_straight_line_either_order():
    v = np.linspace(0.0, 0.8, 81)
    y = 2 * v + 1
    assert blarik.swing_mean(v, y, 0.8, 0.4) == pytest.approx(2.2)
    assert blarik.swing_mean(v[::-1], y[::-1], 0.8, 0.4) == pytest.approx(2.2)
    # a forced node 11 uV short of its supply still covers the swing
    assert blarik.swing_mean(v * 0.99999, y, 0.8, 0.4) == pytest.approx(2.2, rel=1e-4)


def test_swing_mean_past_the_data_fails():
    v = np.linspace(0.3, 0.6, 31)
    with pytest.raises(blarik.ModelError, match="not the swing"):
        blarik.swing_mean(v, v, 0.8, 0.4)


def test_trip_point_of_a_falling_input():
    v = np.linspace(0.8, 0.0, 81)
    out = np.clip(0.8 - 4 * (v - 0.3), 0.0, 0.8)  # rises through 0.4 at v = 0.4
    assert blarik.trip_point(v, out, 0.4) == pytest.approx(0.4)
    assert blarik.trip_point(v[::-1], out[::-1], 0.4) == pytest.approx(0.4)
    with pytest.raises(blarik.ModelError, match="never rises"):
        blarik.trip_point(v, np.zeros_like(v), 0.4)


def test_wordline_delay_of_a_linear_rise():
    # current rises linearly over 0.2 ns from the 50% point, then holds: half of it is lost
    time = np.linspace(0, 2e-9, 2001)
    current = 10e-6 * np.clip((time - 1e-9) / 0.2e-9, 0.0, 1.0)
    assert blarik.wordline_delay(time, current, 1e-9, 1.9e-9) == pytest.approx(0.1e-9, rel=1e-3)


def test_sense_delay_interpolates_in_log_slope():
    assert blarik.sense_delay([1e8, 1e9], [2e-9, 1e-9], math.sqrt(1e17)) == pytest.approx(1.5e-9)
    assert blarik.sense_delay([1e9, 1e8], [1e-9, 2e-9], 1e9) == pytest.approx(1e-9)
    with pytest.raises(blarik.ModelError, match="outside the ramps"):
        blarik.sense_delay([1e8, 1e9], [2e-9, 1e-9], 2e9)


# ---- retention current ----

def synthetic_leakage():
    v, t = np.meshgrid([0.45, 0.5, 0.6, 0.7, 0.8], np.arange(-20.0, 86.0, 5.0))
    return v.ravel(), t.ravel(), 5e-12 * np.exp(v.ravel() / 0.9) * np.exp((t.ravel() - 27) / 20)


def test_leakage_fit_recovers_a_synthetic_exponential():
    v, t, current = synthetic_leakage()
    i0, v_d, t_s, error = blarik.fit_leakage(v, t, current)
    assert i0 == pytest.approx(5e-12, rel=1e-9)
    assert v_d == pytest.approx(0.9, rel=1e-9)
    assert t_s == pytest.approx(20.0, rel=1e-9)
    assert error < 1e-9


def test_leakage_fit_rejects_a_current_falling_with_temperature():
    v, t, current = synthetic_leakage()
    with pytest.raises(blarik.ModelError, match="grow"):
        blarik.fit_leakage(v, -t, current)


def test_leakage_fit_rejects_a_zero_current():
    v, t, current = synthetic_leakage()
    current[3] = 0.0
    with pytest.raises(blarik.ModelError, match="positive"):
        blarik.fit_leakage(v, t, current)


def test_retention_current_counts_256_cells():
    cell = (10e-12, 1.0, 20.0)
    periphery = (1e-9, 0.5, 25.0)
    expected = 256 * 10e-12 * math.exp(0.6) + 1e-9 * math.exp(1.2)
    assert blarik.retention_current(0.6, 27.0, cell, periphery) == pytest.approx(expected)
    hot = 256 * 10e-12 * math.exp(0.6 + 58 / 20) + 1e-9 * math.exp(1.2 + 58 / 25)
    assert blarik.retention_current(0.6, 85.0, cell, periphery) == pytest.approx(hot)


# ---- the bench's readers ----

def test_raw_file_is_read():
    plot = spice.read_raw(os.path.join(CASES, "model_sweep_raw.txt"))[0]
    assert list(spice.vector(plot, "v(xc.rbl)", "case")) == [0.7999, 0.3999, 0.0]
    assert spice.vector(plot, "@n.xc.x182.nsg13_lv_nmos[ids]", "case")[1] == 8e-6


@pytest.mark.parametrize("name, message", [
    ("model_sweep_truncated_raw.txt", "truncated"),
    ("model_sweep_garbled_raw.txt", "is not a number"),
    ("no_such_file.raw", "can't be read"),
])
def test_bad_raw_file_fails(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(os.path.join(CASES, name))


def test_missing_vector_fails():
    plot = spice.read_raw(os.path.join(CASES, "model_sweep_raw.txt"))[0]
    with pytest.raises(spice.SpiceError, match="no vector v\\(xc.xrd_so\\)"):
        spice.vector(plot, "v(xc.xrd_so)", "case")


def write_log(cells, grid=True, drop=None):
    lines = ["model_write: polarity 1 step 0"]
    for polarity in (1, 0):
        for k in range(cells):
            if (polarity, k) != drop:
                lines.append(f"wm_cell = {polarity} {k} {30 + k + polarity}")
    if grid:
        lines.append("wm_grid = 0.01")
    return "\n".join(lines)


def test_write_margins_take_the_smaller_polarity():
    margins = bench.write_margins(write_log(16))
    assert margins == pytest.approx([0.01 * (30 + k) for k in range(16)])


@pytest.mark.parametrize("log, message", [
    (write_log(16, drop=(0, 5)), "31 of 32"),
    (write_log(16, grid=False), "no step size"),
    (write_log(16).replace("wm_cell = 1 3 34", "wm_cell = 1 3 3x4"), "unreadable"),
    ("", "no step size"),
])
def test_bad_write_log_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        bench.write_margins(log)


def test_capacitance_points():
    log = "\n".join(f"c_rbl_point = {0.8 - 0.05 * k} {18e-15 + k * 1e-16}" for k in range(17))
    points = bench.capacitance_points(log)
    assert points.shape == (17, 2)
    assert points[16, 1] == pytest.approx(19.6e-15)
    with pytest.raises(spice.SpiceError, match="16 of 17"):
        bench.capacitance_points("\n".join(log.splitlines()[:16]))
    with pytest.raises(spice.SpiceError, match="capacitance"):
        bench.capacitance_points(log.replace("c_rbl_point = 0.8 1.8e-14", "c_rbl_point = 0.8 -1.8e-14"))


# ---- the column's read path, found in its schematic ----

def schematic_column(tmp_path, drop=None):
    text = ""
    for cell in ("bitcell", "hdr", "wdrv", "rdper", "column"):
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            text += handle.read() + "\n"
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    path = tmp_path / "column.spice"
    path.write_text(text)
    return spice.flatten(spice.read_subckts(str(path)), "column", "xc")


def test_read_path_found_in_the_schematic(tmp_path):
    devices, _ = schematic_column(tmp_path)
    nodes = bench.column_nodes(devices)
    assert sorted(nodes["stacks"]) == list(range(16))
    assert nodes["stacks"][10]["q"] == "xc.xb10.q"
    assert nodes["stacks"][10]["qb"] == "xc.xb10.qb"
    assert nodes["so"] == "xc.xrd.so"
    assert nodes["qb"] == "xc.xrd.qb"
    assert nodes["keeper"]["path"] == "xc.xrd.xpk2"
    assert nodes["precharge"]["path"] == "xc.xrd.xpp"


def test_column_without_a_keeper_fails(tmp_path):
    devices, _ = schematic_column(tmp_path, drop="XPK2")
    with pytest.raises(spice.SpiceError, match="keeper"):
        bench.column_nodes(devices)


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt column A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(spice.SpiceError, match="no .ends: truncated"):
        spice.read_subckts(str(path))
