# Sign-off run folders for the datasheet plots

import datetime
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_vdd_(?P<vdd>[0-9.]+))?(?:_sample_(?P<sample>\d+))?$")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def spec_root():
    """The sign-off's spec folder: $BLARIK_RUNS, else build/signoff/blarik/spec."""
    root = Path(os.environ.get("BLARIK_RUNS", "build/signoff/blarik/spec"))
    if not root.is_dir():
        fail(f"no sign-off run folders in {root}: run the sign-off first")
    return root


def runs(bench):
    """Every run folder of a bench as (corner, vdd, sample, path)."""
    folder = spec_root() / bench
    if not folder.is_dir():
        fail(f"the sign-off left no runs of {bench} in {folder}")
    found = []
    for path in sorted(folder.iterdir()):
        match = FOLDER.match(path.name)
        if path.is_dir() and match:
            sample = match["sample"]
            found.append((match["corner"], match["vdd"], int(sample) if sample else None, path))
    if not found:
        fail(f"no run folder under {folder}")
    return found


def run(bench, corner, supply=None):
    """The nominal run folder of a bench at a corner (no mismatch sample), at a supply if given."""
    for name, vdd, sample, path in runs(bench):
        if name == corner and sample is None and (supply is None or vdd == supply):
            return path
    fail(f"no {bench} run at {corner}")


def figures(path, *logs):
    """Every 'name = number' line of a run's logs."""
    values = {}
    for log in logs or ("run.log", "post.log"):
        file = path / log
        if file.is_file():
            for line in file.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match[1]] = float(match[2])
    return values


def stamp(path):
    """Run label for a plot: bench, corner folder and the day of the run."""
    day = datetime.date.fromtimestamp(path.stat().st_mtime)
    return f"sign-off run folder {path.parent.name}/{path.name}, {day.isoformat()}"


def columns(path, names):
    """Columns of a wrdata file (one header line of names), as lists of floats."""
    if not path.is_file():
        fail(f"{path} is missing")
    rows = []
    header = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if header is not None:
                break
            header = [word.lower() for word in words]
    if header is None or not rows:
        fail(f"{path} has no header or no data")
    if any(len(row) != len(header) for row in rows):
        fail(f"{path} has a row of the wrong length")
    picked = []
    for name in names:
        if name not in header:
            fail(f"{path} has no column {name}")
        picked.append([row[header.index(name)] for row in rows])
    return picked


def output(default):
    """The PNG to write: the first argument, else the default."""
    return Path(sys.argv[1] if len(sys.argv) > 1 else default)


def save(figure, path, out):
    """Stamp the figure with its run and write it."""
    figure.text(0.01, 0.01, stamp(path), fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    print(f"wrote {out}")
