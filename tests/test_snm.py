"""Tests of tools/snm.py, the hold static-noise margin from butterfly curves.

Known answers, derived by hand (x = V(Q), y = V(QB), supply S; the curve "forcing Q" is the
inverter y = fA(x), the curve "forcing QB" the inverter x = fB(y)):

Piecewise-linear inverters of gain 3, S = 0.6 V (tests/cases/butterfly_pwl.txt):
    fA(x) = clamp(0.3 - 3 (x - 0.25)): 0.6 up to x = 0.15, falling to 0 at x = 0.35
    fB(y) = clamp(0.3 - 3 (y - 0.32)): 0.6 up to y = 0.22, falling to 0 at y = 0.42
  Both curves are straight between their knees, so the diagonal separation of the curves is
  straight between the knees too, and a lobe's largest square has a corner on a knee.
  Lobe of a stored 0 (upper left: fB below-left, fA above-right), squares from (x1, y1) on fB
  to (x1 + t, y1 + t) on fA:
    from fB's knee (0, 0.42): 0.42 + t = 0.3 - 3 (t - 0.25) = 1.05 - 3 t, t = 0.1575
        (x = 0.1575 lies on fA's slope, 0.15..0.35: valid)
    to fA's knee (0.15, 0.6): (0.15 - t, 0.6 - t) on fB's vertical x = 0: t = 0.15
        (y = 0.45 >= 0.42: valid)
    side 157.5 mV.
  Lobe of a stored 1 (lower right: fA below-left, fB above-right), squares from (x1, y1) on fA
  to (x1 + t, y1 + t) on fB:
    from fA's knee (0.35, 0): 0.35 + t = 0.3 - 3 (t - 0.32) = 1.26 - 3 t, t = 0.2275
        (y = 0.2275 lies on fB's slope, 0.22..0.42: valid)
    to fB's knee (0.6, 0.22): (0.6 - t, 0.22 - t) on fA's floor y = 0: t = 0.22
        (x = 0.38 >= 0.35: valid)
    side 227.5 mV.
  The smaller lobe is the stored 0: snm = 157.5 mV (a factor sqrt(2) would give 111.4 or
  222.7, a factor 2 78.8 or 315, the other lobe 227.5).

Ideal (step) inverters, S = 0.45 V: fA = S below x = 0.2 and 0 above; fB = S below y = 0.3
  and 0 above. The lobes are the rectangles [0, 0.2] x [0.3, 0.45] (stored 0) and
  [0.2, 0.45] x [0, 0.3] (stored 1); their largest squares have sides min(0.2, 0.15) = 150 mV
  and min(0.25, 0.3) = 250 mV.

Swapping the two inverters mirrors the plane in the line x = y, which swaps the lobes: the same
margins come back under the other names.

Flipped cell, S = 0.6 V: fA(x) = clamp(0.5 - 2 x), fB(y) = clamp(1.3 - 2 y). A stored 0 would
  need a point with x >= fB(y) and y <= fA(x): y <= 0.5 - 2 x and y >= 0.65 - x / 2 give
  x <= -0.1, outside the plane, so there is no such lobe and the curves cross once, at (0.6, 0):
  the cell holds only a 1, and its margin is 0.
"""

import itertools
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import snm  # noqa: E402


def clamp(value, supply):
    return min(max(value, 0.0), supply)


def sampled(function, supply, knees, step=0.001):
    """(input, output) pairs every step from 0 to the supply, with the knees added, rising."""
    count = round(supply / step)
    inputs = sorted({round(k * step, 9) for k in range(count + 1)} | set(knees))
    return [(x, function(x)) for x in inputs]


def curve_block(forced, pairs, falling=False):
    """One curve as ngspice's wrdata writes it: the sweep, the forced node, the other node."""
    other = "qb" if forced == "q" else "q"
    rows = [f" v-sweep v(xc.{forced}) v(xc.{other})"]
    for x, y in reversed(pairs) if falling else pairs:
        rows.append(f" {x:.9e} {x:.9e} {y:.9e}")
    return "\n".join(rows) + "\n"


def butterfly(pairs_q, pairs_qb, qb_first=False, q_falling=False, qb_falling=False):
    blocks = [curve_block("q", pairs_q, q_falling), curve_block("qb", pairs_qb, qb_falling)]
    return "# analytic butterfly\n" + "".join(blocks[::-1] if qb_first else blocks)


def margins_mv(text):
    return tuple(margin * 1e3 for margin in snm.lobe_margins(snm.parse_butterfly(text)))


def run_cli(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "snm.py"), str(path)], capture_output=True, text=True)


PWL_S = 0.6
PWL_Q = sampled(lambda x: clamp(0.3 - 3 * (x - 0.25), PWL_S), PWL_S, [0.15, 0.35])
PWL_QB = sampled(lambda y: clamp(0.3 - 3 * (y - 0.32), PWL_S), PWL_S, [0.22, 0.42])
STEP_S = 0.45
STEP_Q = [(0.0, STEP_S), (0.2, STEP_S), (0.2, 0.0), (STEP_S, 0.0)]
STEP_QB = [(0.0, STEP_S), (0.3, STEP_S), (0.3, 0.0), (STEP_S, 0.0)]
ORDERS = list(itertools.product([False, True], repeat=3))  # qb first, q sweep falling, qb sweep falling


@pytest.mark.parametrize("qb_first,q_falling,qb_falling", ORDERS)
def test_piecewise_linear_lobes(qb_first, q_falling, qb_falling):
    stored0, stored1 = margins_mv(butterfly(PWL_Q, PWL_QB, qb_first, q_falling, qb_falling))
    assert stored0 == pytest.approx(157.5, abs=0.5)
    assert stored1 == pytest.approx(227.5, abs=0.5)


@pytest.mark.parametrize("qb_first,q_falling,qb_falling", ORDERS)
def test_swapped_inverters_swap_the_lobes(qb_first, q_falling, qb_falling):
    stored0, stored1 = margins_mv(butterfly(PWL_QB, PWL_Q, qb_first, q_falling, qb_falling))
    assert stored0 == pytest.approx(227.5, abs=0.5)
    assert stored1 == pytest.approx(157.5, abs=0.5)


@pytest.mark.parametrize("qb_first,q_falling,qb_falling", ORDERS)
def test_ideal_inverters_lobes(qb_first, q_falling, qb_falling):
    stored0, stored1 = margins_mv(butterfly(STEP_Q, STEP_QB, qb_first, q_falling, qb_falling))
    assert stored0 == pytest.approx(150.0, abs=0.5)
    assert stored1 == pytest.approx(250.0, abs=0.5)


def test_flipped_cell_has_no_margin():
    flipped_q = sampled(lambda x: clamp(0.5 - 2 * x, PWL_S), PWL_S, [0.25])
    flipped_qb = sampled(lambda y: clamp(1.3 - 2 * y, PWL_S), PWL_S, [0.35])
    assert margins_mv(butterfly(flipped_q, flipped_qb)) == (0.0, 0.0)
    assert margins_mv(butterfly(flipped_qb, flipped_q, qb_first=True)) == (0.0, 0.0)


def test_stable_point_past_the_end_of_a_curve():
    # A high output 1 uV above the supply puts the stored 0's stable point just beyond the end of
    # the curve forcing QB, so that lobe has no crossing on its outer side; it is still a lobe.
    lifted = [(x, y + 1e-6 if x == 0 else y) for x, y in PWL_Q]
    stored0, stored1 = margins_mv(butterfly(lifted, PWL_QB))
    assert stored0 == pytest.approx(157.5, abs=0.5)
    assert stored1 == pytest.approx(227.5, abs=0.5)


def test_simulated_cell_at_ss_cold():
    # Every 20th row of a simulated butterfly whose stable point lies past a curve's end; the
    # whole run gave 224.74 mV (stored 0) and 276.33 mV (stored 1), and fewer rows lose up to 2 mV.
    stored0, stored1 = (margin * 1e3 for margin in snm.read_margins(CASES / "butterfly_ss_cold.txt"))
    assert stored0 == pytest.approx(224.74, abs=3)
    assert stored1 == pytest.approx(276.33, abs=3)


def test_command_line_prints_the_smaller_lobe():
    done = run_cli(CASES / "butterfly_pwl.txt")
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if line.startswith("snm_mv")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(157.5, abs=0.5)


def test_command_line_names_the_figure():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "snm.py"), "--name", "snm_awake_mv",
                           str(CASES / "butterfly_pwl.txt")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert not any(line.startswith("snm_mv") for line in lines)
    figures = [line for line in lines if line.startswith("snm_awake_mv =")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(157.5, abs=0.5)


def test_command_line_refuses_a_bad_name():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "snm.py"), "--name", "snm mv",
                           str(CASES / "butterfly_pwl.txt")], capture_output=True, text=True)
    assert done.returncode == 2
    assert "=" not in done.stdout


def garbled_in_code():
    pwl = butterfly(PWL_Q, PWL_QB)
    lines = pwl.splitlines()
    low_start = [(x, y) for x, y in PWL_Q if x >= 0.2]
    return {
        "empty": "",
        "header only": " v-sweep v(xc.q) v(xc.qb)\n v-sweep v(xc.qb) v(xc.q)\n",
        "two curves forcing q": butterfly(PWL_Q, PWL_QB).replace("v(xc.qb) v(xc.q)", "v(xc.q) v(xc.qb)"),
        "no q column": pwl.replace("v(xc.q) v(xc.qb)", "v(xc.a) v(xc.qb)"),
        "sweep starting at 0.2 V": butterfly(low_start, PWL_QB),
        "curve forcing qb cut in half": "\n".join(lines[: len(lines) - len(PWL_QB) // 2]) + "\n",
        "rows before any header": "\n".join(line for line in lines if "sweep" not in line) + "\n",
        "infinite value": pwl.replace(f" {0.5:.9e} {0.5:.9e}", f" {0.5:.9e} inf", 1),
    }


@pytest.mark.parametrize("case", sorted(garbled_in_code()))
def test_bad_butterfly_fails_in_code(case, tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text(garbled_in_code()[case])
    with pytest.raises(snm.ButterflyError):
        snm.read_margins(path)
    done = run_cli(path)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert "snm_mv" not in done.stdout


@pytest.mark.parametrize(
    "name,reason",
    [
        ("butterfly_truncated.txt", "truncated"),
        ("butterfly_one_curve.txt", "forcing q and one forcing qb"),
        ("butterfly_nan.txt", "not a finite number"),
        ("butterfly_columns.txt", "columns where the header names"),
        ("butterfly_garbled.txt", "is not a number"),
        ("no_such_file.txt", "can't be read"),
    ],
)
def test_bad_butterfly_file_fails(name, reason):
    done = run_cli(CASES / name)
    assert done.returncode != 0
    assert reason in done.stderr
    assert "snm_mv" not in done.stdout


def test_binary_file_fails(tmp_path):
    path = tmp_path / "butterfly.raw"
    path.write_bytes(bytes(range(256)))
    done = run_cli(path)
    assert done.returncode != 0 and "not a text file" in done.stderr and "snm_mv" not in done.stdout
