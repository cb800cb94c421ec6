#!/usr/bin/env python3
"""Closed-loop bandwidth and peaking of the behavioural loop from its reference phase step.

Usage: python3 step_bw.py [FOLDER]   (reads FOLDER/step.dat, written by loop.sp's second run)

The reference's edges move by STEP = Tref/8 at TSTEP. theta_o[k], the fdiv edge of reference cycle k
against the undelayed reference grid, is the loop's step response sampled once a cycle; its first
difference h[k] is the sampled impulse response, and H(f) = sum h[k] exp(-j 2 pi f k Tref) is the
closed-loop phase transfer with the pump's sampling in it (D9). Prints bw_mhz and peaking_db.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from loop_post import crossings, phase_errors  # noqa: E402

FREF, TSTEP = 64e6, 2.5e-6
STEP = 1 / FREF / 8


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    with open(folder / "step.dat") as handle:
        names = handle.readline().split()
        table = np.fromstring(handle.read(), sep=" ").reshape(-1, len(names))
    data = {name: table[:, i] for i, name in enumerate(names)}
    t, vdd = data["time"], float(np.max(data["ref"]))
    ref = crossings(t, data["ref"], vdd / 2)
    fdiv = crossings(t, data["fdiv"], vdd / 2)
    tref = 1 / FREF
    error = phase_errors(ref, fdiv, tref)
    after = ref > TSTEP
    theta_in = np.where(after, STEP, 0.0)
    theta_out = error + theta_in                 # fdiv edge against the undelayed grid
    before = (ref > TSTEP - 40 * tref) & ~after
    k0 = np.nonzero(after)[0][0]
    s = (theta_out[k0 - 1:] - np.mean(theta_out[before])) / STEP
    if np.any(np.isnan(s)):
        sys.exit("step_bw: a cycle slipped during the step")
    h = np.diff(s)
    f = np.linspace(10e3, FREF / 2, 20000)
    big_h = np.exp(-2j * np.pi * np.outer(f, np.arange(h.size)) / FREF) @ h
    gain = 20 * np.log10(np.abs(big_h))
    top = int(np.argmax(gain))
    below = np.nonzero(gain[top:] < -3)[0]
    if below.size == 0:
        sys.exit("step_bw: no -3 dB point below fref/2")
    i = top + below[0]
    bw = f[i - 1] + (f[i] - f[i - 1]) * (-3 - gain[i - 1]) / (gain[i] - gain[i - 1])
    print(f"bw_mhz = {bw / 1e6:.4g}")
    print(f"peaking_db = {max(gain[top], 0.0):.4g}")
    print(f"final_step = {s[-1]:.4g}")


if __name__ == "__main__":
    main()
