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


def test_ret_window_edge_and_setup(tmp_path):
    print("RET at the edge drops the write; 0.5 ns ahead it is taken; 1 ns ahead it is taken")
    make_run(tmp_path, "ret_window", "ss_cold_tret_0", ret_log(224, 0, 16, 0, 16))
    make_run(tmp_path, "ret_window", "ss_cold_tret_-0.5", ret_log(224, 16, 0, 0, 16))
    make_run(tmp_path, "ret_window", "ss_cold_tret_-1", ret_log(224, 16, 0, 0, 16))
    make_run(tmp_path, "ret_window", "ss_cold_tret_19.5", ret_log(224, 16, 0, 16, 0))
    r = run("ret_window", tmp_path)
    lines = {line.split("|")[3].strip(): line for line in r.stdout.splitlines() if line.startswith("| ss_cold")}
    assert "FAIL" in lines["0.0"] and "FAIL" in lines["-1.0"]
    assert "pass" in lines["-0.5"] and "pass" in lines["19.5"]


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


def gate_log(taken, whole, width=10.1, late=0.8, after=0.1, wake=9.9):
    return (f"wake_width_ns = {wake}\nwake_late_ns = 0.8\ngclk_width_ns = {width}\ngclk_late_ns = {late}\n"
            f"gclk_after_mv = {after}\ntaken = {taken}\nwhole = {whole}\n")


def test_ret_edge_groups_offsets_into_spans(tmp_path):
    print("writing gate_race runs: not taken, taken twice with unequal pulses, taken once more")
    make_run(tmp_path, "gate_race", "ss_cold_tret_-0.1_twake_2.0", gate_log(0, 1))
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.005_twake_2.0", gate_log(1, 1, width=9.8, late=0.9))
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.0_twake_2.0", gate_log(1, 1, width=10.2, late=0.7))
    make_run(tmp_path, "gate_race", "ff_hot_tret_0.0_twake_2.0", gate_log(1, 1, width=10.0, late=0.1))
    make_run(tmp_path, "gate_race", "ff_hot_hold_1.0_tret_0.3_twake_2.0", gate_log(1, 1, width=19.4, late=0.1))
    r = run("ret_edge", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "| ss_cold | running | -0.1 to -0.1 | 1 | not taken | - | - |" in r.stdout
    assert "| ss_cold | running | 0 to 0.005 | 2 | taken whole | 9.800 | 0.900 |" in r.stdout
    assert "| ff_hot | running | 0 to 0 | 1 | taken whole | 10.000 | 0.100 |" in r.stdout
    assert "| ff_hot | held high | 0.3 to 0.3 | 1 | taken whole | 19.400 | 0.100 |" in r.stdout
    assert "5 runs, 0 failed" in r.stdout


def test_ret_edge_fails_a_split_a_passed_edge_and_a_missing_figure(tmp_path):
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.3_twake_2.0", gate_log(1, 1))
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.305_twake_2.0", gate_log(0, 0))              # split capture
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.31_twake_2.0", gate_log(1, 1, after=650))   # next edge passed
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.315_twake_2.0", "transient ended early\n")  # no figure
    r = run("ret_edge", tmp_path)
    assert r.returncode == 1
    assert "- ss_cold, CLK running, 0.305 ns: split" in r.stdout
    assert "- ss_cold, CLK running, 0.31 ns: next edge passed" in r.stdout
    assert "- ss_cold, CLK running, 0.315 ns: no value" in r.stdout
    assert "4 runs, 3 failed" in r.stdout


def test_ret_edge_fails_a_dropped_write_and_an_edge_taken_after_the_setup(tmp_path):
    print("a write not taken with RET after its edge, and an edge taken 1 ns after RET")
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.2_twake_2.0", gate_log(0, 1))
    make_run(tmp_path, "gate_race", "ss_cold_tret_-1.0_twake_2.0", gate_log(1, 1))
    make_run(tmp_path, "gate_race", "ss_cold_tret_-0.5_twake_2.0", gate_log(0, 1))
    r = run("ret_edge", tmp_path)
    assert r.returncode == 1
    assert "- ss_cold, CLK running, 0.2 ns: dropped" in r.stdout
    assert "- ss_cold, CLK running, -1 ns: taken after RET's setup" in r.stdout
    assert "| ss_cold | running | -0.5 to -0.5 | 1 | not taken | - | - |" in r.stdout
    assert "3 runs, 2 failed" in r.stdout


def test_ret_edge_judges_the_release_runs(tmp_path):
    print("two release runs: a whole first pulse and a runt")
    make_run(tmp_path, "gate_race", "ss_cold_tret_0.3_twake_2.0", gate_log(1, 1))
    make_run(tmp_path, "gate_race", "ss_cold_tret_5.0_twake_7.0", gate_log(0, 0, wake=9.6))
    make_run(tmp_path, "gate_race", "ss_cold_tret_5.0_twake_8.0", gate_log(0, 0, wake=0.4))
    r = run("ret_edge", tmp_path)
    assert r.returncode == 1
    assert "| ss_cold | 7 | 9.600 | 0.800 | pass |" in r.stdout
    assert "| ss_cold | 8 | 0.400 | 0.800 | FAIL |" in r.stdout
    assert "| ss_cold | running | 0.3 to 0.3 | 1 | taken whole |" in r.stdout
