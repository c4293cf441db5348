# One read of a stored 1 at ss, -20 C, 0.8 V


import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import runs

path = runs.run("read_access", "ss_cold")
time, rwl, rbl, q = runs.columns(path / "read_wave.txt", ["time", "v(rwl10)", "v(xa.rbl)", "v(qa)"])
access = runs.figures(path).get("t_wl_q_ns")
if access is None:
    runs.fail(f"{path} printed no t_wl_q_ns")
print(f"read waveforms from {path}")

figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for trace, label in zip([rwl, rbl, q], ["RWL", "RBL", "Q"]):
    axes.plot([t * 1e9 for t in time], trace, label=label)
axes.set_xlabel("time (ns)")
axes.set_ylabel("V")
axes.grid(True, alpha=0.3)
axes.legend(loc="center right", fontsize=8)
axes.set_title(f"Read of a 1 at 0.8 V, ss, -20 C, extracted column: RWL to Q {access:.2f} ns", fontsize=10)
runs.save(figure, path, runs.output("doc/plots/read.png"))
