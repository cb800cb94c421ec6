"""Tuning curves of the ring, from the tuning_curve.txt that the osc bench writes at 1.2 V.

usage: python3 benches/plot_tuning.py RUN_FOLDER/tuning_curve.txt doc/plots/tuning.png "RUN NAME"
"""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 8
MIN_POINTS = 7
FIELDS = 5
RANGE_MHZ = (512, 960)
END_TOLERANCE_V = 1e-3


class TableError(ValueError):
    pass


def read_curves(path):
    """{band: (vctrl list, f list)} in point order; every band with at least MIN_POINTS live points."""
    points = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != FIELDS:
            raise TableError(f"{path}:{number}: {len(words)} fields, {FIELDS} expected")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: a value that is not finite")
        band, point, vctrl, freq = values[:4]
        if band != int(band) or point != int(point) or not 0 <= band < BANDS or point < 0:
            raise TableError(f"{path}:{number}: band {words[0]}, point {words[1]}")
        key = (int(band), int(point))
        if key in points:
            raise TableError(f"{path}:{number}: band {key[0]} point {key[1]} twice")
        if not freq > 0:
            raise TableError(f"{path}:{number}: band {key[0]} point {key[1]} did not oscillate")
        points[key] = (vctrl, freq)

    curves = {}
    for band in range(BANDS):
        rows = [points[key] for key in sorted(points) if key[0] == band]
        if len(rows) < MIN_POINTS:
            raise TableError(f"{path}: band {band} has {len(rows)} points, {MIN_POINTS} needed")
        vctrl = [v for v, _ in rows]
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise TableError(f"{path}: band {band}: vctrl does not rise with the point number")
        curves[band] = (vctrl, [f for _, f in rows])
    return curves


def window(curves):
    """(vwlo, vwhi): the first and last point, which every band must share."""
    lows = [v[0] for v, _ in curves.values()]
    highs = [v[-1] for v, _ in curves.values()]
    if max(lows) - min(lows) > END_TOLERANCE_V or max(highs) - min(highs) > END_TOLERANCE_V:
        raise TableError("the bands do not share the window's ends")
    return lows[0], highs[0]


def kvco_ghz_per_v(vctrl, freq_mhz):
    """Kvco at the middle point by central difference, as a magnitude (f falls as vctrl rises)."""
    middle = len(vctrl) // 2
    slope = (freq_mhz[middle + 1] - freq_mhz[middle - 1]) / (vctrl[middle + 1] - vctrl[middle - 1])
    if slope >= 0:
        raise TableError(f"f rises with vctrl at {vctrl[middle]:.3f} V")
    return -slope / 1000


def plot(curves, out, run):
    vwlo, vwhi = window(curves)
    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=100)

    for band, (vctrl, freq) in sorted(curves.items()):
        kvco = kvco_ghz_per_v(vctrl, freq)
        ax.plot(vctrl, freq, "o-", ms=3, lw=1.2, label=f"band {band}: {kvco:.2f} GHz/V")

    # window and output range
    for v, name, shift, align in ((vwlo, "vwlo", 3, "left"), (vwhi, "vwhi", -3, "right")):
        ax.axvline(v, color="0.3", ls="--", lw=0.8)
        ax.annotate(f"{name} {v:.3f} V", (v, 1.0), xycoords=("data", "axes fraction"),
                    xytext=(shift, -10), textcoords="offset points", fontsize=7, ha=align)
    ax.axhspan(*RANGE_MHZ, color="0.88", zorder=0)
    for f in RANGE_MHZ:
        ax.axhline(f, color="0.3", lw=0.6)
        ax.annotate(f"{f} MHz", (1.0, f), xycoords=("axes fraction", "data"),
                    xytext=(-40, 2), textcoords="offset points", fontsize=7)

    margin = 0.04 * (vwhi - vwlo)
    ax.set_xlim(vwlo - margin, vwhi + margin)
    ax.set_ylim(0, None)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (MHz)")
    ax.set_title("vco tuning at tt, 1.2 V, 27 °C (extracted vco)", fontsize=9)
    ax.grid(True, lw=0.3)
    handles, labels = ax.get_legend_handles_labels()
    ax.legend(handles[::-1], labels[::-1], title="Kvco at vpre", title_fontsize=7, fontsize=7,
              loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    fig.text(0.01, 0.01, run, fontsize=6.5, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        plot(read_curves(sys.argv[1]), sys.argv[2], sys.argv[3])
    except TableError as error:
        sys.exit(f"plot_tuning: {error}")


if __name__ == "__main__":
    main()
