#!/usr/bin/env python3
"""Post of bench `loop`: the locked loop's figures from the data that benches/loop.sp wrote.

Usage: python3 benches/loop_post.py [--preset] [RUN_FOLDER]   (default $SIGNOFF_DIR, else the current folder)

Reads RUN_FOLDER/loop.dat (ngspice wrdata, one time column and the columns clk_out0 ref fdiv vctrl
hold up dn isup, named in its first line) and RUN_FOLDER/run.log (ngspice's output, with `rusage` and
the deck's steps_total), and prints one `name = number` a line:

  locked          1 when, over the last 20 reference cycles, every fdiv period is within TOL_PERIOD
                  of the reference period and the ref-to-fdiv phase varies by at most TOL_PHASE p-p
  lock_us         from hold's release to the reference edge after which the phase error stays
                  within +-LOCK_BAND of its mean over the last 20 cycles (printed when locked)
  spur_dbc        larger of the sidebands at N*fref +- fref against the carrier: FFT of clk_out0,
                  resampled uniformly over exactly 20 reference cycles (an integer number of both
                  periods, so a rectangular window has no leakage)
  tie_pp_ps       clk_out0 rising edges (vdd/2, linearly interpolated) over the last 20 reference
                  cycles against an ideal clock of period Tref/N, mean removed, peak to peak
  static_phase_ps |mean of t(fdiv rising) - t(ref rising)| over the last 20 reference edges, at the
                  macro's pins (the specification defines it at the PFD's inputs, which the deck does not save)
  vctrl_ripple_mv peak to peak of vctrl over the last 20 reference cycles
  power_mw        mean supply current times vdd over the last 20 reference cycles (only when locked)
  settle_us       as lock_us, with the phase error within +-SETTLE_BAND of its final mean
  updn_skew_ps    mean width of the up pulses minus that of the dn pulses at the pump's inputs over
                  the last 20 cycles: the share of the static phase that the pump's offset asks for
  pfd_skew_ps     the signed mean phase minus updn_skew_ps: the skew from the pins to up and dn (ref's input
                  stage, the divider's drivers to the PFD and to the fdiv pin, and the PFD)
  phase_mean_ps   the signed mean of t(fdiv rising) - t(ref rising) over the last 20 reference edges
  fdiv_period_1..3  output cycles (clk_out0 rising edges) in each of the first three fdiv periods after release
  start_phase_ps  (--preset) t(first fdiv rising) - t(first ref rising): the phase error the run starts with
  correction_mv   (--preset) vctrl one output cycle before the first fdiv edge subtracted from vctrl a quarter
                  reference cycle after the first reference edge, each averaged over one output cycle: the
                  first pump pulse's step, which must have the sign opposite to start_phase_ps
  steps           time points of the final transient (rows of loop.dat)
  seconds         the whole deck's run time (the last "Total elapsed time" of rusage in run.log)
  step_ms         seconds over every time step of the deck (steps_total, which the deck prints; D15)
  step_ms_first   analysis time over time points of the deck's first transient (10 ns at 5 ps, hold = 1)

With --preset the run starts in lock with hold = 0 throughout (benches/loop/preset.sp): times count
from the start of the run, and hold must never be asserted.

A missing file, too few edges or a value that can't be read exits non-zero: a check that can't run fails.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

CYCLES = 20            # reference cycles judged at the end of the run
TOL_PERIOD = 10e-12    # fdiv period against the reference period, each of the 20 cycles
TOL_PHASE = 20e-12     # peak-to-peak ref-to-fdiv phase over the last 20 edges: steady (the TIE limit)
LOCK_BAND = 50e-12     # lock_us: phase error within +-50 ps (about 5 % of an output period) of its final mean
SETTLE_BAND = 10e-12   # settle_us: phase error within +-10 ps of its final mean
FIRST_PERIODS = 3      # fdiv periods after release counted in output cycles (R10)
SAMPLES_PER_CYCLE = 1024  # uniform resampling of clk_out0 for the FFT, per output cycle: fine enough
                          # that the clock's edge harmonics do not alias onto the sidebands


class Unmeasurable(Exception):
    pass


COLUMNS = ("clk_out0", "ref", "fdiv", "vctrl", "hold", "up", "dn")


def read_data(folder, name="loop.dat", columns=COLUMNS):
    path = Path(folder) / name
    if not path.is_file():
        raise Unmeasurable(f"no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        values = np.fromstring(handle.read(), sep=" ")
    if not names or names[0] != "time" or values.size < len(names) * 10 or values.size % len(names):
        raise Unmeasurable(f"{path}: unreadable (header {names[:8]}, {values.size} numbers)")
    table = values.reshape(-1, len(names))
    data = {name: table[:, i] for i, name in enumerate(names)}
    for column in columns:
        if column not in data:
            raise Unmeasurable(f"{path} has no column {column}")
    if np.any(np.diff(data["time"]) < 0):
        raise Unmeasurable(f"{path}: time goes back")
    # ngspice steps below a femtosecond after a breakpoint, finer than the file's digits: keep the first
    keep = np.concatenate([[True], np.diff(data["time"]) > 0])
    return {name: column[keep] for name, column in data.items()}


def crossings(t, x, level, rising=True):
    """Times where x crosses level (rising or falling), linearly interpolated between time points."""
    above = x >= level
    i = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def supply(data):
    """vdd: the reference's high level (its upper quartile: the kit inverter that drives ref overshoots
    its supply at each edge); $SIGNOFF_VDD, where set, must agree."""
    vdd = float(np.percentile(data["ref"], 75))
    told = os.environ.get("SIGNOFF_VDD")
    if told and abs(float(told) - vdd) > 0.01 * float(told):
        raise Unmeasurable(f"the reference sits at {vdd:.3f} V when high, not at SIGNOFF_VDD = {told}")
    return vdd


def phase_errors(ref_edges, fdiv_edges, tref):
    """For each reference edge, t(nearest fdiv rising edge) - t(ref rising edge); nan where none lies within Tref/2."""
    j = np.searchsorted(fdiv_edges, ref_edges)
    error = np.full(ref_edges.size, np.nan)
    for k, (r, i) in enumerate(zip(ref_edges, j)):
        near = [fdiv_edges[m] - r for m in (i - 1, i) if 0 <= m < fdiv_edges.size]
        near = [e for e in near if -tref / 2 < e <= tref / 2]
        if near:
            error[k] = min(near, key=abs)
    return error


def first_in_band(error, final, band):
    """Index of the reference edge after which the phase error stays within +-band of final."""
    outside = np.nonzero(np.isnan(error) | (np.abs(error - final) > band))[0]
    return outside[-1] + 1 if outside.size else 0


def pulse_widths(t, x, level, start, stop):
    """Widths of the high pulses of x that rise within [start, stop)."""
    rises = crossings(t, x, level)
    falls = crossings(t, x, level, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    j = np.searchsorted(falls, rises)
    if rises.size < CYCLES - 1 or j[-1] >= falls.size:
        raise Unmeasurable(f"{rises.size} pulses between {start:.4g} and {stop:.4g} s, or one never ends")
    return falls[j] - rises


def first_periods(fdiv, clk):
    """clk edges in each of the first FIRST_PERIODS fdiv periods of fdiv (edges after release)."""
    if fdiv.size < FIRST_PERIODS + 1:
        raise Unmeasurable(f"only {fdiv.size} fdiv edges after release")
    return [int(np.count_nonzero((clk >= fdiv[k]) & (clk < fdiv[k + 1]))) for k in range(FIRST_PERIODS)]


def window_mean(t, x, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise Unmeasurable(f"no samples between {start:.4g} and {stop:.4g} s")
    return np.mean(x[inside])


def first_correction(t, vctrl, ref, fdiv, tref, output_period):
    """Start phase and the step of vctrl across the first comparison of the PFD."""
    if ref.size < 2 or fdiv.size < 2:
        raise Unmeasurable(f"{ref.size} ref and {fdiv.size} fdiv edges: no first comparison")
    start_phase = fdiv[0] - ref[0]
    if abs(start_phase) >= tref / 4:
        raise Unmeasurable(f"first ref and fdiv edges {start_phase:.4g} s apart: no comparison in lock")
    first = min(ref[0], fdiv[0])
    last = max(ref[0], fdiv[0])
    before = window_mean(t, vctrl, first - 1.2 * output_period, first - 0.2 * output_period)
    after = window_mean(t, vctrl, last + tref / 4 - output_period, last + tref / 4)
    return start_phase, after - before


def analyse(data, preset=False):
    t = data["time"]
    vdd = supply(data)
    half = vdd / 2
    if preset:
        if np.any(data["hold"] > half):
            raise Unmeasurable("hold is asserted in a run that starts in lock")
        t_rel = t[0]
    else:
        released = crossings(t, data["hold"], half, rising=False)
        if released.size == 0:
            raise Unmeasurable("hold is never released")
        t_rel = released[-1]
    ref = crossings(t, data["ref"], half)
    ref = ref[ref > t_rel]
    fdiv = crossings(t, data["fdiv"], half)
    clk = crossings(t, data["clk_out0"], half)
    if ref.size < CYCLES + 2 or fdiv.size < CYCLES + 2:
        raise Unmeasurable(f"too few edges after release: {ref.size} ref, {fdiv.size} fdiv")
    tref = (ref[-1] - ref[-1 - CYCLES]) / CYCLES
    w0, w1 = ref[-1 - CYCLES], ref[-1]                     # exactly 20 reference cycles
    error = phase_errors(ref, fdiv, tref)
    last = error[-CYCLES:]
    figures = {}

    # locked: each of the last 20 fdiv periods equals Tref, and the phase is steady
    steady = not np.any(np.isnan(error[-1 - CYCLES:]))
    if steady:
        matched = ref[-1 - CYCLES:] + error[-1 - CYCLES:]
        periods = np.diff(matched)
        steady = bool(np.all(np.abs(periods - tref) <= TOL_PERIOD) and np.ptp(last) <= TOL_PHASE)
    locked = 1 if steady else 0
    figures["locked"] = locked

    inside = (t >= w0) & (t <= w1)
    figures["vctrl_ripple_mv"] = np.ptp(data["vctrl"][inside]) * 1e3
    figures["steps"] = t.size
    for k, count in enumerate(first_periods(fdiv[fdiv > t_rel], clk), 1):
        figures[f"fdiv_period_{k}"] = count
    if preset:
        output_period = tref / round(tref * clk.size / (clk[-1] - clk[0]))
        start_phase, step = first_correction(t, data["vctrl"], ref, fdiv, tref, output_period)
        figures["start_phase_ps"] = start_phase * 1e12
        figures["correction_mv"] = step * 1e3
    if not locked:
        # an unlocked loop has no spur, TIE, static phase or power to judge: only its state is printed
        return figures

    final = np.mean(last)
    first_in = first_in_band(error, final, LOCK_BAND)
    figures["lock_us"] = (ref[first_in] - t_rel) * 1e6
    figures["settle_us"] = (ref[first_in_band(error, final, SETTLE_BAND)] - t_rel) * 1e6

    # TIE of clk_out0 over the window, against an ideal clock of period Tref/N
    edges = clk[(clk >= w0) & (clk < w1)]
    n = int(round(edges.size / CYCLES))
    if n < 2 or edges.size != n * CYCLES:
        raise Unmeasurable(f"{edges.size} clk_out0 edges in {CYCLES} reference cycles: not a whole ratio")
    k = np.arange(edges.size)
    tie = edges - edges[0] - k * tref / n
    tie -= tie.mean()
    figures["tie_pp_ps"] = np.ptp(tie) * 1e12

    # spur: FFT of clk_out0 resampled over exactly 20 reference cycles; carrier at bin 20*N
    m = CYCLES * n * SAMPLES_PER_CYCLE
    grid = w0 + np.arange(m) * (CYCLES * tref / m)
    x = np.interp(grid, t, data["clk_out0"])
    spectrum = np.abs(np.fft.rfft(x - x.mean()))
    carrier = spectrum[CYCLES * n]
    sideband = max(spectrum[CYCLES * (n - 1)], spectrum[CYCLES * (n + 1)])
    if not carrier > 0 or not sideband > 0:
        raise Unmeasurable("no carrier or an exactly empty sideband in the spectrum")
    figures["spur_dbc"] = 20 * np.log10(sideband / carrier)

    figures["static_phase_ps"] = abs(np.mean(last)) * 1e12
    figures["phase_mean_ps"] = np.mean(last) * 1e12
    skew = np.mean(pulse_widths(t, data["up"], half, w0, w1)) - np.mean(pulse_widths(t, data["dn"], half, w0, w1))
    figures["updn_skew_ps"] = skew * 1e12
    figures["pfd_skew_ps"] = (np.mean(last) - skew) * 1e12

    if "isup" not in data:
        raise Unmeasurable("loop.dat has no supply current column isup")
    tw, iw = t[inside], data["isup"][inside]
    mean_current = np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])
    figures["power_mw"] = mean_current * vdd * 1e3
    return figures


def run_time(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise Unmeasurable(f"no log {path}")
    text = path.read_text(errors="replace")
    elapsed = re.findall(r"Total elapsed time \(seconds\) = *(\S+)", text)
    accepted = re.findall(r"Accepted timepoints = *(\d+)", text)
    analysis = re.findall(r"Total analysis time \(seconds\) = *(\S+)", text)
    steps = re.findall(r"^steps_total = *(\S+)", text, re.M)
    if not elapsed or not accepted or not analysis or not steps:
        raise Unmeasurable(f"{path}: no rusage figures (Total elapsed time, Accepted timepoints, "
                           "Total analysis time) or no steps_total")
    try:
        seconds, first_seconds = float(elapsed[-1]), float(analysis[0])
        first_steps, total = int(accepted[0]), round(float(steps[-1]))
    except ValueError as why:
        raise Unmeasurable(f"{path}: {why}")
    if total <= 0 or first_steps <= 0:
        raise Unmeasurable(f"{path}: no time steps counted")
    return {"seconds": seconds, "step_ms": seconds / total * 1e3, "step_ms_first": first_seconds / first_steps * 1e3}


def measure(folder, preset=False):
    figures = analyse(read_data(folder), preset) | run_time(folder)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise Unmeasurable(f"{name} is not a number")
    return figures


def line(name, value):
    return f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"


def main(args):
    preset = "--preset" in args
    args = [a for a in args if a != "--preset"]
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder, preset)
    except Unmeasurable as why:
        print(f"loop_post: cannot measure: {why}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
