import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model.fit import filter_values  # noqa: E402
from model.pll import Network  # noqa: E402
from model.spice import SimulationError  # noqa: E402
from model_synthetic import params  # noqa: E402

R, C1, C2 = 6e3, 54.9e-12, 5.43e-12


def test_constant_current_closed_form():
    # charge into C1 + C2 grows as i t; v - v1 rises to i R C1/(C1 + C2) with tau = R C1 C2/(C1 + C2)
    p = params(r=R, c1=C1, c2=C2, tau_bias=1e-9)
    net = Network(p, hold=False)
    i, t = 10e-6, 50e-9
    x = net.step(np.array([0.4, 0.4, 0.4]), i, t)
    tau = R * C1 * C2 / (C1 + C2)
    d = i * R * C1 / (C1 + C2) * (1 - np.exp(-t / tau))
    q = 0.4 * (C1 + C2) + i * t
    v = (q + C1 * d) / (C1 + C2)
    v1 = (q - C2 * d) / (C1 + C2)
    assert x[0] == pytest.approx(v, abs=1e-9)
    assert x[1] == pytest.approx(v1, abs=1e-9)


def test_steps_compose_and_bias_lags():
    p = params(r=R, c1=C1, c2=C2, tau_bias=2e-9)
    net = Network(p, hold=False)
    x0 = np.array([0.40, 0.38, 0.36])
    whole = net.step(x0, -5e-6, 10e-9)
    halves = net.step(net.step(x0, -5e-6, 5e-9), -5e-6, 5e-9)
    assert np.allclose(whole, halves, atol=1e-12)
    # bias alone, vctrl held still by a filter at rest: 1 - 1/e of the gap after tau
    x = net.step(np.array([0.40, 0.40, 0.30]), 0.0, 2e-9)
    assert x[2] == pytest.approx(0.40 - 0.10 / np.e, abs=1e-4)


def test_hold_pulls_to_vpre():
    p = params(r=R, c1=C1, c2=C2, r_hold=4e3, vpre=0.39)
    net = Network(p, hold=True)
    x = net.step(np.array([0.30, 0.30, 0.30]), 0.0, 20e-6)
    assert np.allclose(x, 0.39, atol=1e-6)
    # C1 charges through R + Rh: 1/e of the gap is left after (R + Rh) C1
    x = net.step(np.array([0.30, 0.30, 0.30]), 0.0, (R + 4e3) * C1)
    assert x[1] == pytest.approx(0.39 - 0.09 / np.e, abs=0.003)


def test_filter_values_from_admittance():
    f = np.logspace(4, 8.3, 80)
    w = 2 * np.pi * f
    y = 1j * w * C2 + 1j * w * C1 / (1 + 1j * w * R * C1)
    r, c1, c2, g = filter_values(f, y)
    assert (r, c1, c2) == pytest.approx((R, C1, C2), rel=1e-6)
    assert abs(g) < 1e-12
    # a leak of 1 nS, and C1 drawn at C2's size, both show
    y = 1e-9 + 1j * w * C2 + 1j * w * C2 / (1 + 1j * w * R * C2)
    r, c1, c2, g = filter_values(f, y)
    assert (c1, g) == pytest.approx((C2, 1e-9), rel=1e-4)


def test_filter_values_reject_nonsense():
    f = np.logspace(4, 8, 20)
    with pytest.raises(SimulationError):
        filter_values(f, -1j * 2 * np.pi * f * C1)
