"""Tuning curves of the ring: f against vctrl for the 8 bands, from the table the osc bench wrote.

usage: python3 benches/plot_tuning.py build/signoff/.../tuning.txt [doc/plots/tuning.png]
The table has one row a band: band vwlo_V f_vwlo_MHz vpre_V f_vpre_MHz vwhi_V f_vwhi_MHz ...
"""

import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    rows = []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        values = [float(word) for word in words]
        points = [(v, f) for v, f in zip(values[1:7:2], values[2:7:2]) if f > 0]  # vpre is run at 1.2 V only
        rows.append({"band": int(values[0]), "v": [v for v, _ in points], "f": [f for _, f in points]})
    return rows


def main():
    table = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tuning.png"
    rows = read(table)
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for row in rows:
        ax.plot(row["v"], row["f"], "o-", ms=3, lw=1.2, label=f"band {row['band']}")
    ax.axhspan(512, 960, color="0.9", zorder=0, label="512-960 MHz")
    ax.set_yscale("log")
    ax.set_yticks([200, 300, 500, 700, 1000, 1500, 2000, 3000])
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("vctrl (V): window vwlo .. vwhi")
    ax.set_ylabel("f (MHz)")
    ax.set_title("ring tuning, tt 1.2 V 27 C (schematic, wire loads)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
