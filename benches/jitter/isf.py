import numpy as np


def crossings(time, signal):
    """Zero crossings of a waveform, linearly interpolated: times and directions (+1 rising)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before, after = signal[:-1], signal[1:]
    index = np.nonzero((before < 0) != (after < 0))[0]
    fraction = before[index] / (before[index] - after[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(after[index] >= 0, 1, -1)


def period(times, directions):
    rising = times[directions > 0]
    if len(rising) < 3:
        raise ValueError("fewer than three rising crossings")
    return float(np.mean(np.diff(rising)))


def cycle_mean(time, signal, value):
    """Mean of value over the whole cycles of signal between its first and last rising crossing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    times, directions = crossings(time, signal)
    rising = times[directions > 0]
    if len(rising) < 2:
        raise ValueError("fewer than two rising crossings")
    start, end = rising[0], rising[-1]
    grid = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (end - start))


def kick_response(plus, minus, kicks, charge, guard=0.15):
    """Phase sensitivity (rad/C) and phase (rad) of each kick from a +q run and a -q run.

    plus and minus are (time, ckp - ckn) of two transients that differ only in the sign of every
    kick; kicks are the kick times, at least two periods apart. The edge-time difference of the two
    runs steps at each kick; its mean over one period that ends a guard before the kick, and over
    the same window before the next kick, gives the step. The guard keeps out an edge that a kick
    meets in flight. A phase advance moves later edges earlier, hence the minus sign.
    """
    t_plus, d_plus = crossings(*plus)
    t_minus, d_minus = crossings(*minus)
    count = min(len(t_plus), len(t_minus))
    if count < 10 or abs(len(t_plus) - len(t_minus)) > 1:
        raise ValueError(f"runs have {len(t_plus)} and {len(t_minus)} crossings")
    t_plus, t_minus = t_plus[:count], t_minus[:count]
    if np.any(d_plus[:count] != d_minus[:count]):
        raise ValueError("the two runs' crossings do not pair up")
    if np.max(np.abs(t_plus - t_minus)) > 0.1 * period(t_minus, d_minus[:count]):
        raise ValueError("the kicks moved the edges by more than a tenth of a period: not small")
    middle = (t_plus + t_minus) / 2
    delta = t_plus - t_minus
    rising = middle[d_plus[:count] > 0]
    cycle = period(middle, d_plus[:count])

    kicks = np.asarray(kicks, dtype=float)
    ends = np.append(kicks[1:], kicks[-1] + (kicks[-1] - kicks[-2]))
    sensitivity, phase = [], []
    for start, end in zip(kicks, ends):
        if end - start < 1.9 * cycle or end > middle[-1]:
            raise ValueError(f"kick at {start:.4g} s: too close to the next kick or the end of the run")
        before = (middle > start - (1 + guard) * cycle) & (middle < start - guard * cycle)
        after = (middle > end - (1 + guard) * cycle) & (middle < end - guard * cycle)
        if before.sum() < 2 or after.sum() < 2:
            raise ValueError(f"kick at {start:.4g} s: no edges around it")
        step = delta[after].mean() - delta[before].mean()
        sensitivity.append(-np.pi * step / (cycle * charge))
        last = rising[rising < start]
        if len(last) == 0:
            raise ValueError(f"kick at {start:.4g} s: no rising edge before it")
        phase.append(2 * np.pi * ((start - last[-1]) / cycle % 1.0))
    return np.array(sensitivity), np.array(phase), cycle


def periodic(phase, values, at, repeat=2 * np.pi):
    """Linear interpolation of samples of a periodic function."""
    order = np.argsort(np.mod(phase, repeat))
    return np.interp(np.mod(at, repeat), np.mod(phase, repeat)[order], np.asarray(values)[order],
                     period=repeat)


def linearity(small, large):
    """Rms and peak difference of two sets of kick sensitivities, in % of the small set's rms and peak."""
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    if small.shape != large.shape or small.ndim != 1 or len(small) < 2:
        raise ValueError(f"sensitivities of shapes {small.shape} and {large.shape} do not pair up")
    if not (np.all(np.isfinite(small)) and np.all(np.isfinite(large))):
        raise ValueError("sensitivities that are not finite")
    difference = large - small
    rms = 100 * np.sqrt(np.mean(difference ** 2) / np.mean(small ** 2))
    peak = 100 * np.max(np.abs(difference)) / np.max(np.abs(small))
    return float(rms), float(peak)
