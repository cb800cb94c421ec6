import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = ["ring, free-running", "ring", "bias", "pump", "filter R", "total"]
STYLES = [(":", "0.5"), ("-", "C0"), ("-", "C1"), ("-", "C2"), ("-", "C3"), ("-", "k")]


def main(folder, output):
    data = np.loadtxt(Path(folder) / "phase_noise.txt")
    if data.ndim != 2 or data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{folder}/phase_noise.txt: not a phase-noise table")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for column, (label, (style, color)) in enumerate(zip(LABELS, STYLES), start=1):
        axes.semilogx(data[:, 0], data[:, column], style, color=color, label=label,
                      linewidth=2 if label == "total" else 1.2)
    axes.set_xlabel("offset from 960 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise by source at tt (estimate)")
    axes.set_ylim(max(data[:, 1:].min(), -180), data[:, 1:].max() + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
