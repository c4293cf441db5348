# Bit-failure probability against supply

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "model"))
import blarik  # noqa: E402

import runs  # noqa: E402

# measured bit-error rates of a 6T array in a 0.18 um process, from "Memory and Data Communication Link
# Architecture for Micro-Implants", section 5.3.1; the 0 % at 0.8 V cannot sit on a log axis
MEASURED_6T = [(0.6, 0.05e-2), (0.5, 3.4e-2), (0.45, 8.6e-2)]

figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
stamp = None
for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"):
    folders = sorted(path for name, vdd, sample, path in runs.runs("model") if name == corner)
    if not folders:
        runs.fail(f"no model run at {corner}")
    record = json.loads((folders[0] / "model.json").read_text())
    hold, write = record["hold"], record["write"]
    supplies = np.linspace(hold["supplies"][0], hold["supplies"][-1], 36)
    failure = [blarik.bit_failure(v, hold["supplies"], hold["mu"], hold["sigma"], write["mu"], write["sigma"])
               for v in supplies]
    axes.semilogy(supplies, np.maximum(failure, 1e-300), label=f"Blarik model, {corner}")
    stamp = stamp or folders[0]
axes.semilogy(*zip(*MEASURED_6T), "ks", label="6T array, measured (0 % at 0.8 V)")
axes.axhline(1e-6, color="grey", linestyle="--", linewidth=0.8)
axes.set_ylim(1e-140, 1)
axes.set_xlabel("retention supply (V)")
axes.set_ylabel("bit-failure probability")
axes.grid(True, which="major", alpha=0.3)
axes.legend(fontsize=7)
axes.set_title("Per-bit failure probability against supply", fontsize=10)
runs.save(figure, stamp, runs.output("doc/plots/bit_failure.png"))
