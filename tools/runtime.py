#!/usr/bin/env python3
"""Run times of signoff's runs"""
import re
import sys
from pathlib import Path

USAGE = """usage:
    python3 tools/runtime.py OUT_DIR BENCH CORNER [CORNER ...]   each run of BENCH at CORNER
    python3 tools/runtime.py --total OUT_DIR [OUT_DIR ...]       core-minutes of every run, by bench"""


# a deck's run leaves run.log, a command bench's run command.log, each beside its command line
LOGS = ("run.log", "command.log")


def commands(out):
    """Every run's command-line file under OUT."""
    return sorted(cmd for log in LOGS for cmd in Path(out).rglob(f"{log}.cmd"))


def runs(out, bench, corner):
    """Run folders of BENCH at CORNER under OUT: .../BENCH/CORNER or .../BENCH/CORNER_<at values>."""
    found = []
    for cmd in commands(out):
        folder = cmd.parent
        if folder.parent.name != bench:
            continue
        # the corner's name, then only "_name_value" pairs (vdd_0.8, sample_3): ss does not take ss_cold's runs
        if re.fullmatch(re.escape(corner) + r"(_[a-z]+_[0-9][0-9.e+-]*)*", folder.name):
            found.append(folder)
    return found


def seconds(folder):
    """Wall time of one run: from its command line to the last write of its log."""
    for name in LOGS:
        cmd = folder / f"{name}.cmd"
        if cmd.is_file():
            log = folder / name
            if not log.is_file():
                raise ValueError(f"{folder}: no {name}")
            return log.stat().st_mtime - cmd.stat().st_mtime
    raise ValueError(f"{folder}: no command line of a run")


def per_corner(out, bench, corners):
    bad = 0
    for corner in corners:
        folders = runs(out, bench, corner)
        if not folders:
            print(f"{bench} at {corner}: no run folder under {out}", file=sys.stderr)
            bad = 1
            continue
        for folder in folders:
            try:
                s = seconds(folder)
            except ValueError as error:
                print(f"{bench} at {corner}: {error}", file=sys.stderr)
                bad = 1
                continue
            print(f"{bench} {folder.name}: {s / 60:.1f} min ({s:.0f} s)")
    return bad


def total(outs):
    """Sum every run folder's time, by the bench that its folder sits under."""
    by_bench = {}
    bad = 0
    for out in outs:
        cmds = commands(out)
        if not cmds:
            print(f"{out}: no run folder", file=sys.stderr)
            bad = 1
        for cmd in cmds:
            try:
                s = seconds(cmd.parent)
            except ValueError as error:
                print(error, file=sys.stderr)
                bad = 1
                continue
            key = f"{Path(out).name}:{cmd.parent.parent.name}"
            count, sum_s = by_bench.get(key, (0, 0.0))
            by_bench[key] = (count + 1, sum_s + s)
    grand = 0.0
    for key, (count, sum_s) in sorted(by_bench.items(), key=lambda kv: -kv[1][1]):
        print(f"{key}: {count} runs, {sum_s / 60:.1f} core-min")
        grand += sum_s
    print(f"simulation core-minutes: {grand / 60:.1f}")
    return bad


def main(argv):
    if len(argv) >= 3 and argv[1] == "--total":
        return total(argv[2:])
    if len(argv) < 4:
        print(USAGE, file=sys.stderr)
        return 2
    return per_corner(argv[1], argv[2], argv[3:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
