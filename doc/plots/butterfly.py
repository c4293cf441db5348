# Hold butterfly at 0.6 V, worst mismatch sample


import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import runs


def curves(path):
    """The two transfer curves of a butterfly file as (V(Q), V(QB)) lists."""
    found = []
    names = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            names = [word.lower() for word in words]
            found.append(([], []))
            continue
        if names is None or len(values) != len(names):
            runs.fail(f"{path}: a row without its header")
        found[-1][0].append(values[names.index("v(xc.q)")])
        found[-1][1].append(values[names.index("v(xc.qb)")])
    if len(found) != 2:
        runs.fail(f"{path}: {len(found)} curves, not 2")
    return found


# pick the sample with the smallest margin at any corner
worst = None
for corner, vdd, sample, path in runs.runs("hold_snm"):
    margin = runs.figures(path).get("snm_mv")
    if margin is None:
        runs.fail(f"{path} printed no snm_mv")
    if worst is None or margin < worst[0]:
        worst = (margin, path)
margin, path = worst
print(f"worst hold margin {margin:.1f} mV in {path}")

figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=100)
for (q, qb), label in zip(curves(path / "butterfly.txt"), ("Q forced", "QB forced")):
    axes.plot(q, qb, label=label)
axes.set_xlabel("V(Q) (V)")
axes.set_ylabel("V(QB) (V)")
axes.set_aspect("equal")
axes.grid(True, alpha=0.3)
axes.legend(loc="upper right", fontsize=8)
axes.set_title(f"Hold butterfly at 0.6 V, SNM {margin:.0f} mV", fontsize=10)
runs.save(figure, path, runs.output("doc/plots/butterfly.png"))
