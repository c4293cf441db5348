#!/usr/bin/env python3
"""Sweep reports for ret_window, idle_hold, crossings and ret_edge.

    python3 tools/sweeps.py ret_window SIM_DIR [SIM_DIR ...]
    python3 tools/sweeps.py ret_edge SIM_DIR [SIM_DIR ...]
    python3 tools/sweeps.py idle_hold SIM_DIR
    python3 tools/sweeps.py crossings SIM_DIR [SIM_DIR ...]

SIM_DIR is a `signoff sim` output folder (build/signoff/blarik.sim.BENCH). Prints a Markdown table of every
run found and exits 1 when any run failed its check or printed no figure.
"""
import datetime
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?[0-9.]+(?:e[+-]?[0-9]+)?)\s*$", re.I)


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def runs(sim_dir, bench):
    folder = Path(sim_dir) / "spec" / bench
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no run folder")
    found = []
    for run in sorted(folder.iterdir()):
        log = run / "run.log"
        if not log.is_file():
            found.append((run.name, None))
            continue
        values = figures(log)

        # a bench's post script prints its figures into post.log
        if (run / "post.log").is_file():
            values.update(figures(run / "post.log"))
        found.append((run.name, values))
    if not found:
        raise SystemExit(f"{folder}: no runs")
    return found


def settings(name):
    """Corner and the --at values from a run folder's name (ss_cold_tret_-0.5_vdd_0.8)."""
    parts = {}
    for key in ("tret", "vdd", "clock", "hold", "twake"):
        match = re.search(rf"_{key}_(-?[0-9.e+-]+?)(?=_[a-z]|$)", name)
        if match:
            parts[key] = float(match.group(1))
    corner = re.split(r"_(?:tret|vdd|clock|hold|twake)_", name)[0]
    return corner, parts


def deck_vdd(run):
    """The supply a run was made at when its folder's name does not give it: the deck's .param vdd."""
    deck = Path(run) / "run.sp"
    if deck.is_file():
        match = re.search(r"^\.param vdd=([0-9.]+)\s*$", deck.read_text(errors="replace"), re.M)
        if match:
            return float(match.group(1))
    return ""


def table(header, rows, bad, count=None):
    """Print the Markdown table and the count line; the exit status is 1 when any run failed."""
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for r in rows:
        print("| " + " | ".join(str(x) for x in r) + " |")
    print(f"\n{len(rows) if count is None else count} runs, {bad} failed or gave no value.")
    return 1 if bad else 0


# RET leading a rising edge by this much stops that edge's access (doc/datasheet.md, Retention)
RET_SETUP_NS = 1.0


def ret_window(dirs):
    rows = []
    bad = 0
    for sim_dir in dirs:
        for name, values in runs(sim_dir, "ret_window"):
            corner, at = settings(name)
            tret = at.get("tret")
            vdd = at.get("vdd") or deck_vdd(Path(sim_dir) / "spec" / "ret_window" / name)
            keys = ("kept_bits", "row_new_bits", "row_old_bits", "next_new_bits", "next_old_bits")
            if values is None or any(k not in values for k in keys) or tret is None:
                rows.append((corner, vdd, tret, "-", "-", "-", "no value"))
                bad += 1
                continue
            row5 = "new" if values["row_new_bits"] == 16 else "old" if values["row_old_bits"] == 16 else "mixed"
            row9 = "new" if values["next_new_bits"] == 16 else "old" if values["next_old_bits"] == 16 else "mixed"

            # judge: untouched rows intact and no row mixed; row 5 new once RET follows its edge, old when RET
            # leads it by RET_SETUP_NS; row 9, offered at +20 ns, old when RET leads that edge by as much. Between,
            # the clock gate's arbiter may pass the edge whole or not at all, and either whole word is accepted.
            ok = values["kept_bits"] == 14 * 16 and "mixed" not in (row5, row9)
            if tret >= 0 and row5 != "new":
                ok = False
            if tret <= -RET_SETUP_NS and row5 != "old":
                ok = False
            if tret <= 20 - RET_SETUP_NS and row9 != "old":
                ok = False
            bad += not ok
            rows.append((corner, vdd, tret, int(values["kept_bits"]), row5, row9, "pass" if ok else "FAIL"))
    rows.sort(key=lambda r: (r[0], str(r[1]), r[2] if r[2] is not None else 0))
    return table(("corner", "vdd (V)", "RET after the write's edge (ns)", "bits of the 14 other rows kept (of 224)",
                  "row 5 (written)", "row 9 (offered next)", "result"), rows, bad)


def idle_hold(dirs):
    rows = []
    bad = 0
    for sim_dir in dirs:
        for name, values in runs(sim_dir, "idle_hold"):
            corner, at = settings(name)
            keys = ("data_bits", "bits_correct", "vddc_min_mv")
            if values is None or any(k not in values for k in keys):
                rows.append((corner, at.get("vdd", ""), at.get("clock", ""), "-", "-", "-", "no value"))
                bad += 1
                continue
            ok = values["data_bits"] == 256 and values["bits_correct"] == 32
            bad += not ok
            rows.append((corner, at.get("vdd", ""), "running" if at.get("clock") else "stopped",
                         int(values["data_bits"]), int(values["bits_correct"]), f"{values['vddc_min_mv']:.1f}",
                         "pass" if ok else "FAIL"))
    return table(("corner", "vdd (V)", "clock", "cells holding their data (of 256)", "bits read back (of 32)",
                  "lowest VDDC (mV)", "result"), rows, bad)


# the wake: RET's first fall at 2 ns; a release run moves it, and its first gated pulse must be a whole high phase
WAKE_NS = 2.0
WAKE_PULSE_MIN_NS = 8.0


def ret_edge(dirs):
    """gate_race runs: each corner's offsets grouped into spans of one outcome, then every point that failed,
    then the runs that move ISO's release against CLK."""
    keys = ("taken", "whole", "gclk_width_ns", "gclk_late_ns", "gclk_after_mv")
    points = {}
    releases = []
    for sim_dir in dirs:
        for name, values in runs(sim_dir, "gate_race"):
            corner, at = settings(name)
            if at.get("tret") is None or at.get("twake") is None:
                raise SystemExit(f"{name}: no tret or twake in the run's name")
            if at["twake"] != WAKE_NS:
                releases.append((corner, at["twake"], values))
                continue
            if values is None or any(k not in values for k in keys):
                outcome = "no value"
            elif values["whole"] != 1:
                outcome = "split"
            elif values["gclk_after_mv"] > 100:
                outcome = "next edge passed"
            elif values["taken"] == 1:
                # an edge RET_SETUP_NS or more after RET takes no access (the datasheet's contract)
                outcome = "taken after RET's setup" if at["tret"] <= -RET_SETUP_NS else "taken whole"
            else:
                # a write registered at an edge before RET completes
                outcome = "dropped" if at["tret"] >= 0 else "not taken"
            clock = "held high" if at.get("hold") else "running"
            points.setdefault((corner, clock), []).append((at["tret"], outcome, values))
    if not points and not releases:
        raise SystemExit("no gate_race runs")

    rows = []
    bad = 0
    failures = []
    for corner, clock in sorted(points):
        spans = []
        for tret, outcome, values in sorted(points[(corner, clock)], key=lambda p: p[0]):
            if outcome in ("no value", "split", "next edge passed", "dropped", "taken after RET's setup"):
                bad += 1
                failures.append((corner, clock, f"{tret:g}", outcome))
            if spans and spans[-1][2] == outcome:
                spans[-1][1] = tret
                spans[-1][3] += 1
                spans[-1][4].append(values)
            else:
                spans.append([tret, tret, outcome, 1, [values]])
        for start, end, outcome, count, values in spans:
            taken = [v for v in values if v and v.get("taken") == 1]
            width = f"{min(v['gclk_width_ns'] for v in taken):.3f}" if taken else "-"
            late = f"{max(v['gclk_late_ns'] for v in taken):.3f}" if taken else "-"
            rows.append((corner, clock, f"{start:g} to {end:g}", count, outcome, width, late))
    code = table(("corner", "CLK after the edge", "RET after the write's edge (ns)", "points", "outcome",
                  "narrowest GCLK pulse (ns)", "latest GCLK edge after CLK (ns)"), rows, bad,
                 sum(len(p) for p in points.values()))
    if failures:
        print("\nFailed points:\n")
        for corner, clock, tret, outcome in failures:
            print(f"- {corner}, CLK {clock}, {tret} ns: {outcome}")
    if releases:
        print("\n## ISO's release against CLK\n")
        rows = []
        bad = 0
        for corner, twake, values in sorted(releases, key=lambda r: (r[0], r[1])):
            if values is None or "wake_width_ns" not in values or "wake_late_ns" not in values:
                rows.append((corner, f"{twake:g}", "-", "-", "no value"))
                bad += 1
                continue
            ok = values["wake_width_ns"] >= WAKE_PULSE_MIN_NS
            bad += not ok
            rows.append((corner, f"{twake:g}", f"{values['wake_width_ns']:.3f}", f"{values['wake_late_ns']:.3f}",
                         "pass" if ok else "FAIL"))
        code |= table(("corner", "RET falls at (ns)", "first gated pulse (ns)", "its edge after CLK's (ns)",
                       "result"), rows, bad)
    return code


# limits that a crossing is held to: the rows of signoff/blarik.toml that the bench prints for
CROSSING_LIMITS = {
    "hold_snm": {"snm_mv": (60, None)},
    "write_margin": {"wm_mv": (100, None), "restore_lead_ns": (1, None)},
    "read_access": {"t_wl_q_ns": (None, 8), "len_lead_ns": (0, None)},
    "pwrctl": {"vddp_drop_pct": (None, 5), "vddp_at_wake_pct": (90, None), "sleep_lead_ns": (0, None),
               "iso_delay_ns": (24, None)},
    "gate_race": {"taken": (1, None), "whole": (1, None), "gclk_after_mv": (None, 100),
                  "gclk_width_ns": (None, None), "gclk_late_ns": (None, None)},
}


def crossings(dirs):
    rows = []
    bad = 0
    for sim_dir in dirs:
        spec = Path(sim_dir) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{spec}: no run folder")
        for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            bench = bench_dir.name
            limits = CROSSING_LIMITS.get(bench, {})
            for name, values in runs(sim_dir, bench):
                if values is None or not values:
                    rows.append((bench, name, "no figure", "FAIL"))
                    bad += 1
                    continue
                if bench == "hold_snm" and "_vret_0.45" in name:
                    checks = {"snm_mv": (1, None)}
                else:
                    checks = limits
                missing = [k for k in checks if k not in values]
                failed = [k for k, (lo, hi) in checks.items() if k in values and
                          ((lo is not None and values[k] < lo) or (hi is not None and values[k] > hi))]
                shown = ", ".join(f"{k} {values[k]:.4g}" for k in checks if k in values)
                verdict = "pass"
                if missing or failed:
                    verdict = "FAIL: " + ", ".join(failed + [f"{k} missing" for k in missing])
                    bad += 1
                rows.append((bench, name, shown, verdict))
    return table(("bench", "run (corner, temperature, supply)", "figures", "result"), rows, bad)


def main(argv):
    if len(argv) < 3 or argv[1] not in ("ret_window", "idle_hold", "crossings", "ret_edge"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    print(f"reading {', '.join(argv[2:])}", file=sys.stderr)
    title = {"ret_window": "RET across a write cycle", "idle_hold": "Idle hold",
             "crossings": "Crossings", "ret_edge": "RET at a write's rising edge"}[argv[1]]
    print(f"# {title}\n")
    # date the report by its runs' logs, which may come from more than one day
    days = sorted({datetime.date.fromtimestamp(log.stat().st_mtime).isoformat()
                   for folder in argv[2:] for log in Path(folder).rglob("run.log")})
    netlist = "the top cell with the core as its input loads" if argv[1] == "ret_edge" else "the extracted column"
    print(f"Generated by tools/sweeps.py from the `signoff sim` runs of `make {argv[1]}` ({netlist}), "
          f"run on {' and '.join(days) or 'no day: no run log was found'}.\n")
    report = {"ret_window": ret_window, "idle_hold": idle_hold, "crossings": crossings,
              "ret_edge": ret_edge}[argv[1]]
    return report(argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
