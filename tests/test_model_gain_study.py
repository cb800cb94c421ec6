import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model import gain_study  # noqa: E402
from model_synthetic import params  # noqa: E402


def test_step_follows_r_and_slope_follows_c():
    p = params()
    wider = dataclasses.replace(p, r=2 * p.r, c1=2 * p.c1, c2=2 * p.c2)
    assert gain_study.step_gain(wider, 15, 3) == pytest.approx(2 * gain_study.step_gain(p, 15, 3))
    assert gain_study.ramp_gain(wider, 15, 3) == pytest.approx(gain_study.ramp_gain(p, 15, 3) / 2)


def test_continuous_code_evens_out_the_pump_current():
    p = params()
    cases = {"weak": (gain_study.scaled(p, 0.5), 15, 3), "strong": (gain_study.scaled(p, 1.5), 15, 3)}
    half, middle, peak, span = gain_study.spread(cases, gain_study.step_gain, None)
    assert span == pytest.approx(3.0, rel=1e-6)
    assert half < 1.0


def test_four_codes_leave_their_quantisation():
    p = params()
    cases = {k: (gain_study.scaled(p, k), 15, 3) for k in (0.5, 0.8, 1.5)}
    half, *_ = gain_study.spread(cases, gain_study.step_gain, 4)
    assert 1.0 < half < 100 * (3.0 ** (1 / 6) - 1) + 2


def test_wrong_arguments_stop():
    with pytest.raises(SystemExit):
        gain_study.main([])
