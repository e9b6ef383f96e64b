#!/usr/bin/env python3
"""Eye plot of a lane run"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_eye.py RUN_FOLDER OUT.png")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    saved = np.load(folder / "eye.npz")
    offsets = saved["offsets"] * 1e12
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for trace in saved["traces"]:
        axes.plot(offsets, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.6, antialiased=False)
    axes.axvline(0, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the slicer sampling instant (ps)")
    axes.set_ylabel("equaliser output (mV, differential)")
    axes.set_title(f"transistor lane, extracted equaliser, {folder.name}: eye {float(saved['height']) * 1e3:.0f} mV, "
                   f"{float(saved['width']):.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"eye plot {out}")


if __name__ == "__main__":
    main()
