#!/usr/bin/env python3
"""Prints how long a bench's ngspice runs took, as signoff's run folders record it.

signoff writes each run's command line (run.log.cmd) when the run starts and its log (run.log) as it runs;
the time between the two files' last changes is the run's wall time. Usage:

    python3 tools/runtime.py OUT_DIR BENCH CORNER [CORNER ...]

OUT_DIR is signoff's output folder (build/signoff/blarik). Fails (exit 1) when a corner has no finished run.
"""
import re
import sys
from pathlib import Path


def runs(out, bench, corner):
    """Run folders of BENCH at CORNER under OUT: .../BENCH/CORNER or .../BENCH/CORNER_<at values>."""
    found = []
    for cmd in sorted(Path(out).rglob("run.log.cmd")):
        folder = cmd.parent
        if folder.parent.name != bench:
            continue
        # the corner's name, then only "_name_value" pairs (vdd_0.8, sample_3): ss does not take ss_cold's runs
        if re.fullmatch(re.escape(corner) + r"(_[a-z]+_[0-9][0-9.e+-]*)*", folder.name):
            found.append(folder)
    return found


def seconds(folder):
    cmd = folder / "run.log.cmd"
    log = folder / "run.log"
    if not log.is_file():
        raise ValueError(f"{folder}: no run.log")
    return log.stat().st_mtime - cmd.stat().st_mtime


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[-3], file=sys.stderr)
        return 2
    out, bench, corners = argv[1], argv[2], argv[3:]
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


if __name__ == "__main__":
    sys.exit(main(sys.argv))
