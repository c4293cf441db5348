"""tools/sweeps.py: the judgement of the ret_window, idle_hold and crossings runs."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "sweeps.py"


def make_run(base, bench, name, text):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def ret_log(kept, row_new, row_old, next_new, next_old):
    return (f"kept_bits = {kept}\nrow_new_bits = {row_new}\nrow_old_bits = {row_old}\n"
            f"next_new_bits = {next_new}\nnext_old_bits = {next_old}\n")


def test_ret_window_judges_each_side_of_the_edges(tmp_path):
    print("writing ret_window runs")
    make_run(tmp_path, "ret_window", "ss_cold_tret_-1", ret_log(224, 0, 16, 0, 16))
    make_run(tmp_path, "ret_window", "ss_cold_tret_0", ret_log(224, 16, 0, 0, 16))
    make_run(tmp_path, "ret_window", "ss_cold_tret_4", ret_log(224, 16, 0, 0, 16))
    r = run("ret_window", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "3 runs, 0 failed" in r.stdout


def test_ret_window_fails_a_lost_write_a_mixed_row_and_a_late_access(tmp_path):
    make_run(tmp_path, "ret_window", "ss_cold_tret_4", ret_log(224, 0, 16, 0, 16))      # write lost
    make_run(tmp_path, "ret_window", "ff_hot_tret_9_vdd_1.2", ret_log(224, 8, 8, 0, 16))  # row mixed
    make_run(tmp_path, "ret_window", "ff_hot_tret_12_vdd_0.8", ret_log(224, 16, 0, 16, 0))  # row 9 taken
    make_run(tmp_path, "ret_window", "ff_hot_tret_-2_vdd_0.8", ret_log(223, 0, 16, 0, 16))  # another row hit
    r = run("ret_window", tmp_path)
    assert r.returncode == 1
    assert r.stdout.count("FAIL") == 4
    assert "| ff_hot | 1.2 | 9.0 |" in r.stdout


def test_ret_window_run_without_figures_fails(tmp_path):
    make_run(tmp_path, "ret_window", "ss_cold_tret_1", "transient ended early\n")
    make_run(tmp_path, "ret_window", "ss_cold_tret_2", None)
    r = run("ret_window", tmp_path)
    assert r.returncode == 1
    assert r.stdout.count("| no value |") == 2


def test_idle_hold(tmp_path):
    make_run(tmp_path, "idle_hold", "ff_hot_clock_0_vdd_0.8", "vddc_min_mv = 799.1\ndata_bits = 256\nbits_correct = 32\n")
    make_run(tmp_path, "idle_hold", "ff_hot_clock_1_vdd_0.8", "vddc_min_mv = 799.0\ndata_bits = 255\nbits_correct = 32\n")
    r = run("idle_hold", tmp_path)
    assert r.returncode == 1
    assert "| stopped | 256 | 32 | 799.1 | pass |" in r.stdout
    assert "| running | 255 | 32 | 799.0 | FAIL |" in r.stdout


def test_crossings_limits_in_both_directions(tmp_path):
    make_run(tmp_path, "read_access", "ss_cold_temp_-20.0_vdd_0.8", "t_wl_q_ns = 7.9\nlen_lead_ns = 0.5\n")
    make_run(tmp_path, "read_access", "ss_cold_temp_85.0_vdd_0.8", "t_wl_q_ns = 8.1\nlen_lead_ns = 0.5\n")
    make_run(tmp_path, "write_margin", "ff_hot_temp_85.0_vdd_1.2", "wm_mv = 99\nrestore_lead_ns = 1.2\n")
    make_run(tmp_path, "hold_snm", "tt_vret_0.45", "snm_mv = 30\n")
    make_run(tmp_path, "hold_snm", "tt", "snm_mv = 30\n")
    r = run("crossings", tmp_path)
    assert r.returncode == 1
    lines = {line.split("|")[2].strip(): line for line in r.stdout.splitlines() if line.startswith("| ")}
    assert "pass" in lines["ss_cold_temp_-20.0_vdd_0.8"]
    assert "FAIL: t_wl_q_ns" in lines["ss_cold_temp_85.0_vdd_0.8"]
    assert "FAIL: wm_mv" in lines["ff_hot_temp_85.0_vdd_1.2"]
    assert "pass" in lines["tt_vret_0.45"]
    assert "FAIL: snm_mv" in lines["tt"]


def test_post_script_figures_count(tmp_path):
    make_run(tmp_path, "hold_snm", "ss_cold_temp_85.0_vdd_0.8_vret_0.6", "no. of data rows : 1601\n")
    (tmp_path / "spec" / "hold_snm" / "ss_cold_temp_85.0_vdd_0.8_vret_0.6" / "post.log").write_text("snm_mv = 185.82\n")
    r = run("crossings", tmp_path)
    assert r.returncode == 0, r.stdout
    assert "snm_mv 185.8" in r.stdout


def test_missing_folder_fails(tmp_path):
    r = run("crossings", tmp_path / "nothing")
    assert r.returncode != 0
    assert "no run folder" in r.stderr
