#!/bin/sh
# Blarik sequencer through the stock OpenROAD flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: no Makefile in $FLOW_HOME" >&2
    exit 1
fi

# work outside the flow's own folder
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log
: >"$log"

# start from an empty design folder
for folder in logs reports results objects; do
    rm -rf "$work/$folder/ihp-sg13g2/seq"
done

# run the stages on one thread
cd "$work"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 "$stage" >>"$log" 2>&1; then
        tail -n 30 "$log" >&2
        echo "flow: $stage failed, see $log" >&2
        exit 1
    fi
done

# read the figures from the flow's reports
echo "flow: reading reports"
python3 - "$work" <<'PYTHON'
import json
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs" / "ihp-sg13g2" / "seq" / "base"
results = work / "results" / "ihp-sg13g2" / "seq" / "base"


def fail(text):
    sys.exit(f"flow: {text}")


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def metric(name, key):
    path = logs / name
    try:
        value = json.loads(read(path))[key]
    except (ValueError, KeyError):
        fail(f"{path} holds no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{path}: {key} is {value!r}, not a number")
    return value


# check that the final timing loaded both corners
report_log = read(logs / "6_report.log")
for corner in ("slow", "fast"):
    if not re.search(rf"^read_liberty -corner {corner} ", report_log, re.M):
        fail(f"the final timing did not load the {corner} corner")

# Take the derates from the SDC that the timer wrote. A line without -cell_delay or -net_delay covers both;
# one limited to data, clock, rise or fall paths does not count.
sdc_path = results / "6_final.sdc"
derates = {}
for line in read(sdc_path).splitlines():
    if not line.startswith("set_timing_derate"):
        continue
    words = line.split()
    flags = set(words[1:-1])
    if flags - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise", "-fall"}:
        fail(f"unparsed line in {sdc_path}: {line}")
    try:
        factor = float(words[-1])
    except ValueError:
        fail(f"unparsed line in {sdc_path}: {line}")
    if flags & {"-data", "-clock", "-rise", "-fall"}:
        continue
    for kind in flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}:
        for edge in flags & {"-early", "-late"} or {"-early", "-late"}:
            derates[kind, edge] = factor
margins = []
for kind in ("-cell_delay", "-net_delay"):
    for edge, sign in (("-early", -1), ("-late", 1)):
        if (kind, edge) not in derates:
            fail(f"{sdc_path} sets no {edge} derate on {kind[1:]}")
        margins.append(sign * (derates[kind, edge] - 1) * 100)

# print the figures
violations = metric("5_2_route.json", "detailedroute__route__drc_errors")
if violations != int(violations):
    fail(f"route violations counted as {violations}")
setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")
print(f"route_violations = {int(violations)}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"derate_pct = {round(min(margins), 3):g}")
PYTHON
