import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.pll import settle_time  # noqa: E402

TREF, TARGET = 1 / 64e6, 960e6


def record(start_error, tau, t0=1e-6, cycles=600):
    """Cycle-averaged frequency approaching TARGET exponentially from t0."""
    t_start = np.arange(cycles) * TREF
    t_end = t_start + TREF
    mid = t_start + TREF / 2
    error = np.where(mid < t0, 0.0, start_error * np.exp(-(mid - t0) / tau))
    return t_start, t_end, TARGET * (1 + error)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_settling_both_directions(sign):
    t0, tau, start = 1e-6, 0.5e-6, 0.02
    t_start, t_end, freq = record(sign * start, tau, t0)
    # the error falls to 0.1 % at tau ln(20) after t0; the answer is the end of the last cycle outside
    crossing = t0 + tau * np.log(start / 1e-3)
    last_bad = np.nonzero(t_start + TREF / 2 < crossing)[0][-1]
    expected = t_end[last_bad] - t0
    assert settle_time(t_start, t_end, freq, TARGET, 1e-3, t0) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(tau * np.log(20), abs=TREF)


def test_late_excursion_counts():
    t_start, t_end, freq = record(0.02, 0.2e-6)
    freq[400] = TARGET * 1.002
    assert settle_time(t_start, t_end, freq, TARGET, 1e-3, 1e-6) == pytest.approx(t_end[400] - 1e-6)


def test_unsettled_or_empty_fails():
    t_start, t_end, freq = record(0.02, 10e-6)
    with pytest.raises(ValueError):
        settle_time(t_start, t_end, freq, TARGET, 1e-3, 1e-6)
    with pytest.raises(ValueError):
        settle_time(t_start, t_end, freq, TARGET, 1e-3, 1.0)
