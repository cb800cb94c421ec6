import numpy as np


def _series(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    if any(a.ndim != 1 for a in arrays) or len({a.size for a in arrays}) != 1:
        raise ValueError("series of different lengths")
    if arrays[0].size == 0:
        raise ValueError("empty series")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a value that is not a number")
    if np.any(np.diff(arrays[0]) < 0):
        raise ValueError("times out of order")
    return arrays


def frequency_error(t_start, t_end, freq, target, t_from, t_to):
    """Largest |f/target - 1| of the cycle-averaged frequency over the cycles within [t_from, t_to]."""
    t_start, t_end, freq = _series(t_start, t_end, freq)
    if not target > 0:
        raise ValueError(f"target frequency {target}")
    inside = (t_start >= t_from) & (t_end <= t_to)
    if not np.any(inside):
        raise ValueError("no whole reference cycle in the span")
    return float(np.max(np.abs(freq[inside] / target - 1)))


def gate_spans(times, enables, freqs, retime_cycles=2):
    """Spans in which the gated clock can run: clk_en retimed through flip-flops on the output clock
    opens the gate between one and retime_cycles output cycles after it rises and closes it at most
    retime_cycles cycles after it falls. Taken at their widest."""
    times, enables, freqs = _series(times, enables, freqs)
    if np.any((enables != 0) & (enables != 1)) or np.any(freqs < 0):
        raise ValueError("enable not 0 or 1, or a negative frequency")
    spans = []
    opened = None
    for t, on, f in zip(times, enables, freqs):
        cycle = 1 / f if f > 0 else 0.0
        if on and opened is None:
            opened = t + cycle
        elif not on and opened is not None:
            spans.append((opened, t + retime_cycles * cycle))
            opened = None
    if opened is not None:
        spans.append((opened, times[-1]))
    return spans


def shortest_pulse(times, freqs, ratios, fref, spans):
    """Shortest high or low pulse of the gated clock as a share of the target period 1/(N fref), in %.
    The converter's duty is taken as 50 %, so each pulse is half the output period; a stopped output
    with the gate open counts as a pulse of 0. None when no sample lies in a span."""
    times, freqs, ratios = _series(times, freqs, ratios)
    if np.any(freqs < 0) or np.any((ratios < 8) | (ratios > 15)) or not fref > 0:
        raise ValueError("negative frequency, ratio outside 8..15 or no reference frequency")
    shortest = None
    for start, end in spans:
        inside = (times >= start) & (times <= end)
        if not np.any(inside):
            continue
        f, n = freqs[inside], ratios[inside]
        share = np.where(f > 0, 100 * 0.5 * n * fref / np.where(f > 0, f, 1.0), 0.0)
        low = float(np.min(share))
        shortest = low if shortest is None else min(shortest, low)
    return shortest
