import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model import pll  # noqa: E402
from model_synthetic import params  # noqa: E402


def expm(matrix):
    """Taylor series with scaling and squaring, independent of the model's eigenvectors."""
    squarings = max(0, int(np.ceil(np.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-300)))) + 1)
    scaled = matrix / 2 ** squarings
    term = result = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def exact_step(net, x, current, h):
    """The filter's state after h, from the exponential of the system with its input appended."""
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = net.a
    augmented[0, 3] = current / net.c2 + net.source
    return (expm(augmented * h) @ np.append(x, 1.0))[:3]


@pytest.mark.parametrize("hold", [False, True])
def test_network_step_is_the_exact_solution(hold):
    p = params(g_leak=0.3e-9)
    net = pll.Network(p, hold)
    rng = np.random.default_rng(3)
    for _ in range(30):
        x = rng.uniform(0.2, 0.6, 3)
        current, h = rng.uniform(-5e-5, 5e-5), 10 ** rng.uniform(-16, -8)
        step = net.step(list(x), current, h)
        assert np.allclose(step, exact_step(net, x, current, h), rtol=1e-10, atol=1e-13)


def test_curve_matches_polyval_to_the_bit():
    cubic = params().ring[2][2]
    cubic = np.concatenate([[0.7], cubic])
    for p in (params(), dataclasses.replace(params(), ring={2: (0.24, 0.54, cubic)})):
        for band, (v_lo, v_hi, coeffs) in p.ring.items():
            slope = np.polyder(coeffs)
            curve = pll.Curve(p, band)
            for v in (0.0, 0.1, v_lo, 0.3, p.vpre, 0.5, v_hi, 0.8, p.vdd):
                if v < v_lo:
                    expected = np.polyval(coeffs, v_lo) + np.polyval(slope, v_lo) * (v - v_lo)
                elif v > v_hi:
                    expected = np.polyval(coeffs, v_hi) + np.polyval(slope, v_hi) * (v - v_hi)
                else:
                    expected = np.polyval(coeffs, v)
                assert curve.ln_f(v) == expected
                assert pll.ln_f(p, band, v) == expected
                assert pll.ring_frequency(p, band, v) == math.exp(expected)
