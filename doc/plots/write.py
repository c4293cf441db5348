# One write of the judged cell at tt, 0.8 V


import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import runs

# the nominal tt run of write_margin at 0.8 V: its timing write at no wordline drop
path = runs.run("write_margin", "tt", "0.8")
names = ["v(wwl)", "v(hflt)", "v(vddc)", "v(xc0.q)", "v(xc0.qb)"]
time, *traces = runs.columns(path / "write_wave.txt", ["time"] + names)
print(f"write waveforms from {path}")

figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for trace, label in zip(traces, ["WWL", "HFLT", "VDDC", "Q", "QB"]):
    axes.plot([t * 1e9 for t in time], trace, label=label)
axes.set_xlabel("time (ns)")
axes.set_ylabel("V")
axes.grid(True, alpha=0.3)
axes.legend(loc="center right", fontsize=8)
axes.set_title("Write at 0.8 V, tt: collapse, data, restore", fontsize=10)
runs.save(figure, path, runs.output("doc/plots/write.png"))
