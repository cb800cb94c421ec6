"""The model's settling run for the loop bench: acquire, phase_error and phase_settle_time in model/pll.py."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model import pll  # noqa: E402
from model.timing import read_timing  # noqa: E402
import model_synthetic as synthetic  # noqa: E402

TREF = 1 / 64e6


def fake_loop(offsets, missing=()):
    ref = np.arange(len(offsets)) * TREF + TREF
    fdiv = [r + o for k, (r, o) in enumerate(zip(ref, offsets)) if k not in missing]
    return SimpleNamespace(ref_rises=list(ref), fdiv_rises=fdiv, tref=TREF, t=ref[-1] + TREF / 2)


def test_phase_error_signs_and_gaps():
    offsets = [-300e-12, 40e-12, 0.0, 5e-9, -2e-12]
    ref, error = pll.phase_error(fake_loop(offsets, missing=(2,)))
    assert ref[0] == pytest.approx(TREF)
    assert error[0] == pytest.approx(-300e-12)
    assert error[1] == pytest.approx(40e-12)
    assert np.isnan(error[2])
    assert error[3] == pytest.approx(5e-9)
    assert error[4] == pytest.approx(-2e-12)
    loop = fake_loop(offsets)
    loop.t -= 1e-12
    assert pll.phase_error(loop)[0].size == len(offsets) - 1


def decay(start, tau, t0=1e-6, cycles=300, final=-50e-12):
    t = np.arange(cycles) * TREF
    return t, np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))


@pytest.mark.parametrize("start", [500e-12, -600e-12])
def test_known_phase_settling_both_signs(start):
    t0, tau, band, final = 1e-6, 0.2e-6, 10e-12, -50e-12
    t, error = decay(start, tau, t0, final=final)
    crossing = t0 + tau * np.log(abs(start - final) / band)
    expected = t[np.nonzero(t < crossing)[0][-1] + 1] - t0
    assert pll.phase_settle_time(t, error, band, t0) == pytest.approx(expected)
    assert expected == pytest.approx(crossing - t0, abs=TREF)


def test_gap_late_in_the_run_counts():
    t, error = decay(500e-12, 0.2e-6)
    error[200] = np.nan
    assert pll.phase_settle_time(t, error, 10e-12, 1e-6) == pytest.approx(t[201] - 1e-6)


def test_unsettled_or_empty_phase_fails():
    # a phase still drifting by 2 ps a cycle at the end
    t = np.arange(300) * TREF
    error = 2e-12 * np.arange(300)
    with pytest.raises(ValueError):
        pll.phase_settle_time(t, error, 10e-12, 1e-6)
    with pytest.raises(ValueError):
        pll.phase_settle_time(t[:10], error[:10], 10e-12, 0.0)
    t, error = decay(500e-12, 0.2e-6)
    error[-1] = np.nan
    with pytest.raises(ValueError):
        pll.phase_settle_time(t, error, 10e-12, 1e-6)
    t, error = decay(500e-12, 0.2e-6)
    with pytest.raises(ValueError):
        pll.phase_settle_time(t, error, 10e-12, 1.0)


def test_acquisition_of_the_synthetic_loop():
    params = synthetic.params()
    timing = read_timing()
    run = pll.acquire(params, 15, timing, 4e-6)
    assert run.band == pll.band_search(params, 15, timing)
    assert run.t_lock is not None and run.t_release < run.t_lock < run.t_release + 4e-6
    assert run.loop.x[0] == pytest.approx(pll.lock_point(params, 15, run.band), abs=1e-3)
    ref, error = pll.phase_error(run.loop)
    after = ref > run.t_release
    settle = pll.phase_settle_time(ref[after], error[after], 10e-12, run.t_release)
    assert 0.3e-6 < settle < 3e-6
