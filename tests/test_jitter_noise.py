import numpy as np
import pytest

from benches.jitter import phase_noise as pn
from benches.jitter.bench import fit_filter

F0 = 960e6


def test_flat_phase_noise_over_a_decade():
    f = np.logspace(6, 7, 500)
    level = -100.0
    psd = np.full_like(f, 2 * 10 ** (level / 10))
    expected = np.sqrt(2 * 10 ** (level / 10) * 9e6) / (2 * np.pi * F0)
    assert pn.rms_jitter(f, psd, F0) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(7.034e-12, rel=1e-3)


def test_lorentzian_phase_noise():
    f = np.logspace(4, np.log10(32e6), 4000)
    corner, scale = 1e6, 1e-4
    psd = scale / (f ** 2 + corner ** 2)
    exact = scale / corner * (np.arctan(32e6 / corner) - np.arctan(1e4 / corner))
    assert pn.rms_jitter(f, psd, F0) == pytest.approx(np.sqrt(exact) / (2 * np.pi * F0), rel=1e-4)


def test_ssb_is_half_the_phase_density():
    assert pn.ssb_dbc(2e-10) == pytest.approx(-100.0)
    assert pn.free_running_psd(1e6, (2 * np.pi * 1e6) ** 2 * 1e-9, 0.0) == pytest.approx(1e-9)


def test_ring_rates_of_known_isf():
    theta = 2 * np.pi * (np.arange(24) + 0.5) / 24
    gamma = {"a": 2e13 * np.cos(theta), "b": 1e13 * (1 + np.cos(theta))}
    white = {"a": np.full(24, 4e-22), "b": np.zeros(24)}
    flicker = {"a": np.zeros(24), "b": np.full(24, 9e-16)}
    white_rate, flicker_rate = pn.ring_rates(gamma, white, flicker, {"a": 6, "b": 3})
    assert white_rate == pytest.approx(6 * (2e13) ** 2 / 2 * 4e-22, rel=1e-9)
    assert flicker_rate == pytest.approx(3 * (1e13 * 3e-8) ** 2, rel=1e-9)


def test_split_flicker():
    white, flicker = pn.split_flicker(5e-22 + 6e-15 / 1e5, 5e-22 + 6e-15 / 1e8, 1e5, 1e8)
    assert white == pytest.approx(5e-22)
    assert flicker == pytest.approx(6e-15)


def test_filter_fit_recovers_r_c1_c2():
    r, c1, c2 = 6.0e3, 54.9e-12, 5.43e-12
    f = np.logspace(4, 8, 17)
    y = 1 / pn.filter_impedance(f, r, c1, c2)
    fitted = fit_filter(np.column_stack([f, y.real, y.imag]))
    assert fitted == pytest.approx((r, c1, c2), rel=1e-6)


def test_loop_transfers():
    f = np.logspace(3, 9, 600)
    h = pn.continuous_transfer(f, 7.7e-6, 3.7e9, 15, 6.0e3, 54.9e-12, 5.43e-12)
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(h[-1]) < 0.01
    assert 1e6 < pn.bandwidth(f, h) < 5e6
    divider = pn.resistor_to_vctrl(f, 6.0e3, 54.9e-12, 5.43e-12)
    assert abs(divider[0]) == pytest.approx(54.9 / (54.9 + 5.43), rel=1e-3)
    assert pn.vctrl_to_output(1e6, 3.7e9, 0.5) == pytest.approx(3.7e3 ** 2 / 4)


def test_white_vctrl_noise_through_the_loop():
    """sigma_phi^2 = Kvco^2 vw^2 pi / (4 zeta fn) for a white vctrl noise vw in a type-II loop."""
    icp, kvco, n, c1, zeta, vw = 7.7e-6, 3.7e9, 15, 54.9e-12, 0.97, 24e-9
    omega = np.sqrt(icp * kvco / (n * c1))
    r = 2 * zeta / (omega * c1)
    f = np.logspace(1, 10, 20000)
    h = pn.continuous_transfer(f, icp, kvco, n, r, c1, 1e-18)
    psd = vw ** 2 * pn.vctrl_to_output(f, kvco, 1 - h)
    expected = kvco ** 2 * vw ** 2 * np.pi / (4 * zeta * omega / (2 * np.pi))
    assert np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(f)) == pytest.approx(expected, rel=0.01)
