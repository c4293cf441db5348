# Retention current against supply and temperature

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "tools"))
import retention_sweep as sweep  # noqa: E402

import runs  # noqa: E402

if len(sys.argv) < 3:
    runs.fail("usage: doc/plots/retention.py MODEL_RUN_FOLDER OUT.png [RETENTION_RUN_FOLDER ...]")
folder, out, checks = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]
run, cell, periphery = sweep.model_record(folder)
print(f"retention model from {run}")

figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
supplies = np.linspace(0.45, 0.8, 36)
for temp in sweep.TEMPERATURES:
    current = sweep.blarik.retention_current(supplies, temp, cell, periphery) * 1e9
    line, = axes.semilogy(supplies, current, label=f"model, {temp} C")
    for check in checks:
        v, t, measured, path = sweep.spot_check(check)
        if t == temp and measured:
            axes.semilogy([v], [measured], "o", color=line.get_color())
axes.set_xlabel("retention supply (V)")
axes.set_ylabel("retention current (nA)")
axes.grid(True, which="both", alpha=0.3)
axes.legend(fontsize=7, title="dots: transistors", title_fontsize=7)
axes.set_title("Retention current, tt: model and transistor spot checks", fontsize=10)
runs.save(figure, run, out)
