import numpy as np

from benches.logic.measure import _series


def window_error(t_start, t_end, freq, target, t_to, cycles):
    """|f/target - 1| of the output frequency averaged over the last `cycles` whole reference cycles
    that end by t_to."""
    t_start, t_end, freq = _series(t_start, t_end, freq)
    if not target > 0 or cycles < 1:
        raise ValueError(f"target frequency {target}, {cycles} cycles")
    ended = np.flatnonzero(t_end <= t_to)
    if ended.size < cycles:
        raise ValueError(f"{ended.size} whole reference cycles by {t_to:.4g} s, {cycles} needed")
    span = ended[-cycles:]
    return float(abs(np.mean(freq[span]) / target - 1))
