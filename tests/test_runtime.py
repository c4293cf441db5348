"""tools/runtime.py: run times from signoff's run folders."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "runtime.py"


def make_run(base, bench, folder, start, end, log="run.log"):
    d = base / "spec" / bench / folder
    d.mkdir(parents=True)
    (d / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (d / log).write_text("done\n")
    os.utime(d / f"{log}.cmd", (start, start))
    os.utime(d / log, (end, end))
    return d


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def test_reports_minutes_per_corner(tmp_path):
    make_run(tmp_path, "march_cb", "tt_vdd_0.8", 1000.0, 1000.0 + 450.0)
    make_run(tmp_path, "march_cb", "ss_cold_vdd_0.8", 2000.0, 2000.0 + 900.0)
    make_run(tmp_path, "march_aid", "tt_vdd_0.8", 0.0, 5.0)
    r = run(tmp_path, "march_cb", "tt", "ss_cold")
    assert r.returncode == 0, r.stderr
    assert "march_cb tt_vdd_0.8: 7.5 min (450 s)" in r.stdout
    assert "march_cb ss_cold_vdd_0.8: 15.0 min (900 s)" in r.stdout
    assert "march_aid" not in r.stdout


def test_corner_prefix_is_not_confused(tmp_path):
    # "ss" must not pick up "ss_cold"'s folder as its own run
    make_run(tmp_path, "march_cb", "ss_cold", 0.0, 60.0)
    r = run(tmp_path, "march_cb", "ss")
    assert r.returncode == 1
    assert "no run folder" in r.stderr


def test_missing_run_fails(tmp_path):
    r = run(tmp_path, "march_cb", "tt")
    assert r.returncode == 1
    assert "no run folder" in r.stderr


def test_unfinished_run_fails(tmp_path):
    d = make_run(tmp_path, "march_cb", "tt", 0.0, 10.0)
    (d / "run.log").unlink()
    r = run(tmp_path, "march_cb", "tt")
    assert r.returncode == 1
    assert "no run.log" in r.stderr


def test_total_sums_every_run_by_bench(tmp_path):
    make_run(tmp_path, "march_cb", "tt_vdd_0.8", 0.0, 600.0)
    make_run(tmp_path, "march_cb", "ss_cold_vdd_0.8", 0.0, 1200.0)
    make_run(tmp_path, "hold_snm", "tt_sample_1", 0.0, 30.0)
    r = run("--total", tmp_path)
    assert r.returncode == 0, r.stderr
    assert f"{tmp_path.name}:march_cb: 2 runs, 30.0 core-min" in r.stdout
    assert f"{tmp_path.name}:hold_snm: 1 runs, 0.5 core-min" in r.stdout
    assert "simulation core-minutes: 30.5" in r.stdout


def test_total_counts_command_benches(tmp_path):
    make_run(tmp_path, "march_cb", "tt_vdd_0.8", 0.0, 600.0)
    make_run(tmp_path, "model", "tt_sample_1", 0.0, 60.0, log="command.log")
    r = run("--total", tmp_path)
    assert r.returncode == 0, r.stderr
    assert f"{tmp_path.name}:model: 1 runs, 1.0 core-min" in r.stdout
    assert "simulation core-minutes: 11.0" in r.stdout


def test_unfinished_command_bench_fails(tmp_path):
    d = make_run(tmp_path, "model", "tt_sample_1", 0.0, 60.0, log="command.log")
    (d / "command.log").unlink()
    r = run("--total", tmp_path)
    assert r.returncode != 0
    assert "no command.log" in r.stderr


def test_total_of_an_empty_folder_fails(tmp_path):
    r = run("--total", tmp_path)
    assert r.returncode == 1
    assert "no run folder" in r.stderr
