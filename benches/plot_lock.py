#!/usr/bin/env python3
"""Lock transient of a loop run: vctrl and the ref-to-fdiv phase error against time.

Usage: python3 benches/plot_lock.py RUN_FOLDER [OUT.png]
Reads RUN_FOLDER/loop.dat (written by benches/loop.sp or benches/behav/loop.sp) and writes
doc/plots/lock.png (or OUT.png): a small PNG of two panels sharing the time axis.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_post import CYCLES, LOCK_BAND, crossings, phase_errors, read_data, supply  # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).resolve().parent.parent / "doc/plots/lock.png"
    data = read_data(folder)
    t, vdd = data["time"], supply(data)
    release = crossings(t, data["hold"], vdd / 2, rising=False)[-1]
    ref = crossings(t, data["ref"], vdd / 2)
    fdiv = crossings(t, data["fdiv"], vdd / 2)
    tref = np.median(np.diff(ref))
    error = phase_errors(ref, fdiv, tref)
    final = np.nanmean(error[-CYCLES:])

    every = max(1, t.size // 20000)   # enough points for a small plot
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(t[::every] * 1e6, data["vctrl"][::every], lw=0.8, color="tab:blue")
    top.axvline(release * 1e6, color="gray", ls=":", lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock at N = 15 from hold release ({folder.resolve().name})", fontsize=9)
    bottom.plot(ref * 1e6, error * 1e12, ".", ms=2, color="tab:red")
    bottom.axhspan((final - LOCK_BAND) * 1e12, (final + LOCK_BAND) * 1e12, color="tab:green", alpha=0.2,
                   label=f"lock band +-{LOCK_BAND * 1e12:.0f} ps")
    bottom.axvline(release * 1e6, color="gray", ls=":", lw=0.8)
    after = error[(ref > release) & ~np.isnan(error)]     # zoom on the phase after release
    low, high = min(after.min(), final - LOCK_BAND), max(after.max(), final + LOCK_BAND)
    pad = 0.1 * (high - low)
    bottom.set_ylim(max(low - pad, -tref / 2) * 1e12, min(high + pad, tref / 2) * 1e12)
    bottom.set_xlim(left=0)
    bottom.set_ylabel("t(fdiv) - t(ref) (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
