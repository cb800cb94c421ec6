import numpy as np
import pytest

from benches.jitter import isf

F0 = 960e6
CHARGE = 2e-15


def kicked(sensitivities, kick_times, sign, step=5e-12):
    """ckp - ckn of a ring whose phase steps by sign * s * q at each kick (a phase advance)."""
    t = np.arange(0, kick_times[-1] + 4 / F0, step)
    phase = np.zeros_like(t)
    for time, value in zip(kick_times, sensitivities):
        phase += np.where(t > time, sign * value * CHARGE, 0.0)
    return t, np.sin(2 * np.pi * F0 * t + phase)


def case(sensitivities, fractions):
    kicks = [(4 + 3 * i + fraction) / F0 for i, fraction in enumerate(fractions)]
    return kicks, kicked(sensitivities, kicks, 1), kicked(sensitivities, kicks, -1)


def test_known_sensitivity_and_phase():
    known = np.array([3e12, -5e12, 1e12, 4e12])
    kicks, plus, minus = case(known, [0.25, 0.5, 0.75, 0.1])
    sensitivity, phase, cycle = isf.kick_response(plus, minus, kicks, CHARGE)
    assert cycle == pytest.approx(1 / F0, rel=1e-4)
    assert sensitivity == pytest.approx(known, rel=0.02)
    assert phase == pytest.approx(2 * np.pi * np.array([0.25, 0.5, 0.75, 0.1]), abs=0.02)


def test_swapped_runs_swap_the_sign():
    known = np.array([3e12, -5e12, 1e12])
    kicks, plus, minus = case(known, [0.2, 0.4, 0.6])
    sensitivity, _, _ = isf.kick_response(minus, plus, kicks, CHARGE)
    assert sensitivity == pytest.approx(-known, rel=0.02)


def test_kicks_too_close_fail():
    kicks, plus, minus = case(np.array([1e12, 1e12]), [0.2, 0.4])
    with pytest.raises(ValueError):
        isf.kick_response(plus, minus, [kicks[0], kicks[0] + 1 / F0], CHARGE)


def test_runs_that_do_not_pair_fail():
    kicks, plus, minus = case(np.array([1e12, 1e12, 1e12]), [0.2, 0.4, 0.6])
    shifted = (minus[0], -minus[1])
    with pytest.raises(ValueError):
        isf.kick_response(plus, shifted, kicks, CHARGE)


def test_crossings_of_a_sine():
    t = np.linspace(0, 3 / F0, 3001)
    times, directions = isf.crossings(t, np.sin(2 * np.pi * F0 * t + 0.3))
    rising = times[directions > 0]
    assert rising[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * F0), rel=1e-5)
    assert isf.period(times, directions) == pytest.approx(1 / F0, rel=1e-6)


def test_periodic_interpolation_wraps():
    phase = np.array([0.5, 2.0, 5.5])
    values = np.array([1.0, 3.0, 2.0])
    wrapped = 2 * np.pi + 0.0
    expected = 2.0 + (1.0 - 2.0) * (wrapped - 5.5) / (2 * np.pi + 0.5 - 5.5)
    assert isf.periodic(phase, values, np.array([0.0]))[0] == pytest.approx(expected)


def test_kick_sources_carry_their_charge():
    from benches.jitter.bench import KICK_WIDTH, KICKED, kick_lines

    lines = kick_lines([1e-9, 3e-9], [KICKED[0], KICKED[2]], -2e-15)
    assert len(lines) == 3
    source = next(line for line in lines if f" {KICKED[0]} " in line)
    assert source.startswith(f"Ikn2p 0 {KICKED[0]} pwl(")
    values = np.array(source[source.index("(") + 1:-1].split(), dtype=float)
    t, i = values[0::2], values[1::2]
    assert np.all(np.diff(t) > 0)
    assert np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) == pytest.approx(-2e-15, rel=1e-9)
    assert t[np.argmin(i)] == pytest.approx(1e-9)
    assert t[-1] - t[1] == pytest.approx(KICK_WIDTH)


def test_kick_schedule_spreads_phases():
    from benches.jitter.bench import KICKED, PHASES, SPACING, kick_schedule

    period = 1 / F0
    times, nodes = kick_schedule(period)
    assert np.min(np.diff(times)) >= SPACING * period
    for node in KICKED:
        fractions = np.sort(np.mod(np.array(times)[np.array(nodes) == node] / period, 1.0))
        assert len(fractions) == PHASES
        assert np.max(np.diff(fractions)) == pytest.approx(1 / PHASES)


def test_cycle_mean_of_a_supply_current():
    t = np.linspace(0, 5.3 / F0, 20001)
    signal = np.sin(2 * np.pi * F0 * t + 0.4)
    current = 1.5e-3 + 0.8e-3 * np.sin(2 * np.pi * F0 * t + 1.1) + 0.3e-3 * np.cos(4 * np.pi * F0 * t)
    assert isf.cycle_mean(t, signal, current) == pytest.approx(1.5e-3, rel=1e-4)
    assert isf.cycle_mean(t, signal, 2 * current) == pytest.approx(3.0e-3, rel=1e-4)


def test_cycle_mean_weights_the_cycle_by_time():
    t = np.linspace(0, 3.2 / F0, 32001)
    signal = np.sin(2 * np.pi * F0 * t)
    high_first = np.where((t * F0) % 1 < 0.25, 4e-3, 0.0)
    low_first = np.where((t * F0) % 1 < 0.75, 0.0, 4e-3)
    assert isf.cycle_mean(t, signal, high_first) == pytest.approx(1e-3, rel=1e-3)
    assert isf.cycle_mean(t, signal, low_first) == pytest.approx(1e-3, rel=1e-3)


def test_cycle_mean_needs_a_whole_cycle():
    t = np.linspace(0, 0.8 / F0, 801)
    with pytest.raises(ValueError):
        isf.cycle_mean(t, np.sin(2 * np.pi * F0 * t + 0.1), np.ones_like(t))


def test_linearity_of_equal_and_scaled_sets():
    small = np.array([3e12, -5e12, 1e12, 4e12])
    assert isf.linearity(small, small) == pytest.approx((0.0, 0.0), abs=1e-9)
    rms, peak = isf.linearity(small, 1.02 * small)
    assert rms == pytest.approx(2.0, rel=1e-6)
    assert peak == pytest.approx(2.0, rel=1e-6)


def test_linearity_is_relative_to_the_first_set():
    small = np.array([2e12, -2e12, 2e12, -2e12])
    large = np.array([2e12, -2e12, 2e12, -1e12])
    assert isf.linearity(small, large) == pytest.approx((25.0, 50.0), rel=1e-9)
    assert isf.linearity(large, small) == pytest.approx((100 * np.sqrt(0.25 / 3.25), 50.0), rel=1e-9)


def test_linearity_of_unpaired_or_garbled_sets_fails():
    with pytest.raises(ValueError):
        isf.linearity([1e12, 2e12, 3e12], [1e12, 2e12])
    with pytest.raises(ValueError):
        isf.linearity([1e12, np.nan], [1e12, 2e12])
