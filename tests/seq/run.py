"""Sequencer testbench runner"""
import json
import sys
import threading
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TESTS = ("reset_test", "traffic_test")


def fail(text):
    print(f"error: {text}", flush=True)
    sys.exit(1)


def follow(path, stop):
    """Echo the bench's progress lines from the simulation log while it runs."""
    while not path.exists() and not stop.is_set():
        time.sleep(0.2)
    if not path.exists():
        return
    with open(path, errors="replace") as handle:
        while True:
            line = handle.readline()
            if not line:
                if stop.is_set():
                    return
                time.sleep(0.2)
                continue
            if "seq_bench: " in line:
                print(line.split("seq_bench: ", 1)[1].rstrip(), flush=True)
            elif " ERROR " in line:
                print(line.split(" ERROR ", 1)[1].split(None, 1)[-1].strip(), flush=True)


def passed_tests(results):
    """Names of the tests that ran, each with True when it passed."""
    outcome = {}
    for case in ET.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    return outcome


def main():
    out = Path(sys.argv[1]).resolve()
    build = out / "sim_build"
    summary = out / "seq_bench.json"
    results = out / "results.xml"
    sim_log = out / "sim.log"
    for path in (summary, results, sim_log):
        path.unlink(missing_ok=True)

    # compile
    print("compiling rtl/seq.sv with Icarus", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "seq.sv"], hdl_toplevel="seq", build_dir=build,
                     build_args=["-Wall"], always=True, log_file=out / "build.log")
    except (RuntimeError, OSError) as error:
        print((out / "build.log").read_text(errors="replace")[-2000:], flush=True)
        fail(f"compile failed ({error})")

    # simulate, with the model's module on the path
    print("running the reset test and the traffic", flush=True)
    sys.path.insert(0, str(HERE))
    stop = threading.Event()
    echo = threading.Thread(target=follow, args=(sim_log, stop))
    echo.start()
    try:
        runner.test(test_module="test_seq", hdl_toplevel="seq", build_dir=build, test_dir=out,
                    results_xml=str(results), log_file=sim_log, seed=1,
                    extra_env={"SEQ_BENCH_SUMMARY": str(summary)})
    except (RuntimeError, OSError) as error:
        stop.set()
        echo.join()
        fail(f"simulation failed ({error}); see {sim_log}")
    stop.set()
    echo.join()

    # collect
    if not results.exists() or not summary.exists():
        fail(f"the simulation left no results; see {sim_log}")
    outcome = passed_tests(results)
    record = json.loads(summary.read_text())
    for name, section in zip(TESTS, ("reset", "traffic")):
        if name not in outcome:
            fail(f"{name} did not run; see {sim_log}")
        if not record.get(section, {}).get("completed"):
            fail(f"{name} did not finish; see {sim_log}")

    mismatches = record["reset"]["mismatches"] + record["traffic"]["mismatches"]
    failed = [name for name in TESTS if not outcome[name]]
    print(f"mismatching checks: {mismatches} of {record['reset']['checks'] + record['traffic']['checks']}")
    print(f"failed tests: {' '.join(failed) or 'none'}")
    print(f"failures = {mismatches + len(failed)}")
    print(f"cycles_checked = {record['traffic']['cycles']}")


if __name__ == "__main__":
    main()
