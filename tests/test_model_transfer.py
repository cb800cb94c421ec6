import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model import pll  # noqa: E402
from model_synthetic import params  # noqa: E402

FREF, LENGTH = 64e6, 512


def second_order(f, fn, zeta):
    s = 2j * np.pi * np.asarray(f)
    wn = 2 * np.pi * fn
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def warped(f):
    """The bilinear map at fs = fref: a sampled loop whose response is the continuous one at this frequency."""
    return FREF / np.pi * np.tan(np.pi * np.asarray(f) / FREF)


def closed_form(fn, zeta):
    a = 1 + 2 * zeta ** 2
    bw = fn * np.sqrt(a + np.sqrt(a ** 2 + 1))
    f = np.linspace(1e3, 10 * fn, 200001)
    peak = 20 * np.log10(np.max(np.abs(second_order(f, fn, zeta))))
    return FREF / np.pi * np.arctan(np.pi * bw / FREF), peak


def measured(fn, zeta):
    """The sampled loop's periodic steady state under the multisine, then the bench's own measurement."""
    bins = np.arange(1, LENGTH // 2 + 1)
    theta_in = pll.multisine(bins, LENGTH, 1e-12)
    spectrum = np.fft.rfft(theta_in)
    spectrum *= second_order(warped(np.fft.rfftfreq(LENGTH, 1 / FREF)), fn, zeta)
    theta_out = np.fft.irfft(spectrum, n=LENGTH)
    h_bins, live = pll.transfer_from_modulation(np.tile(theta_in, 2), np.tile(theta_out, 2), LENGTH)
    freqs = np.linspace(10e3, FREF / 2, 20000)
    return pll.bandwidth_peaking(freqs, pll.evaluate(pll.impulse_response(h_bins, live, LENGTH), freqs, FREF))


@pytest.mark.parametrize("fn, zeta", [(0.5e6, 0.7), (1e6, 0.7), (1e6, 1.0), (2e6, 0.5)])
def test_known_second_order_loop(fn, zeta):
    bw, peak = measured(fn, zeta)
    bw_known, peak_known = closed_form(fn, zeta)
    assert bw == pytest.approx(bw_known, rel=0.005)
    assert peak == pytest.approx(peak_known, abs=0.02)


def test_bandwidth_peaking_on_plain_curves():
    f = np.linspace(0, 10e6, 1001)
    first_order = 1 / (1 + 1j * f / 2e6)
    bw, peak = pll.bandwidth_peaking(f, first_order)
    assert bw == pytest.approx(2e6, rel=5e-3)
    assert peak == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        pll.bandwidth_peaking(f[:50], first_order[:50])


def test_edge_by_edge_agrees_with_s_domain():
    # with fn far below fref the sampled loop is close to the continuous one; the pump's sampling adds a little peaking
    p = params()
    f = np.linspace(10e3, FREF / 2, 4000)
    bw, peak = pll.bandwidth_peaking(f, pll.phase_transfer(p, 15, 3, f))
    bw_s, peak_s = pll.bandwidth_peaking(f, pll.transfer_s_domain(p, 15, 3, f))
    assert bw == pytest.approx(bw_s, rel=0.1)
    assert peak == pytest.approx(peak_s, abs=0.5)
    assert abs(pll.phase_transfer(p, 15, 3, [1e4])[0]) == pytest.approx(1.0, abs=0.01)
    # twice the pump current: a wider loop
    wide = params(iup=(15.4e-6,) * 3, idn=(15.4e-6,) * 3)
    assert pll.bandwidth_peaking(f, pll.phase_transfer(wide, 15, 3, f))[0] > 1.4 * bw
