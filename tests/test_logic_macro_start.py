import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from benches.logic import macro  # noqa: E402
from model import pll  # noqa: E402
import model_synthetic  # noqa: E402


def test_power_up_from_vpre_or_a_given_vctrl():
    params = model_synthetic.params()
    ours = macro.Macro(params)
    ours.apply(1, 1, 4, 0)
    assert list(ours.x) == [params.vpre] * 3
    ours = macro.Macro(params)
    ours.start_v = 0.0
    ours.apply(1, 1, 4, 0)
    assert list(ours.x) == [0.0] * 3


def test_held_from_applies_once_at_the_hold_rise():
    params = model_synthetic.params()
    ours = macro.Macro(params)
    ours.apply(1, 0, 4, 0)
    ours.held_from = params.vwhi
    ours.apply(1, 0, 4, 0)
    assert list(ours.x) == [params.vpre] * 3
    ours.apply(1, 1, 4, 0)
    assert list(ours.x) == [params.vwhi] * 3 and ours.held_from is None
    ours.x = [params.vwlo] * 3
    ours.apply(1, 0, 4, 0)
    ours.apply(1, 1, 4, 0)
    assert list(ours.x) == [params.vwlo] * 3


def test_held_vctrl_returns_to_vpre():
    """From a window end, vctrl falls by e over each slow time constant of the held network."""
    params = model_synthetic.params()
    tau = -1 / max(pll.Network(params, True).lam)
    ours = macro.Macro(params)
    ours.start_v = params.vwhi
    ours.apply(1, 1, 4, 0)
    offsets = []
    for k in (4, 5):
        while ours.t < k * tau:
            ours.next_edge(k * tau)
        offsets.append(ours.x[0] - params.vpre)
    assert 0 < offsets[0] < 0.05 * (params.vwhi - params.vpre)
    assert offsets[1] / offsets[0] == pytest.approx(math.exp(-1), rel=1e-3)
