"""The agree bench's measurements (benches/agree/bench.py) on made-up records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.agree.bench import (COLUMNS, N_FROM, N_TO, STEP_EDGE, Void, check_periods, compare,  # noqa: E402
                                 cycle_frequency, divider_periods, response_end, worst_difference)
from benches.loop_post import Unmeasurable, read_data  # noqa: E402
from model.spice import SimulationError  # noqa: E402

VDD, FREF = 1.2, 64e6
TREF = 1 / FREF


def test_cycle_frequency_of_a_steady_clock():
    clock = np.arange(2000) / 896e6
    ref = 1e-9 + np.arange(10) * TREF
    assert cycle_frequency(ref, clock) == pytest.approx(np.full(9, 896e6), rel=1e-9)


def test_cycle_frequency_follows_a_step():
    # 896 MHz until 0.2 us, then 960 MHz: the cycles on either side read each frequency
    periods = np.where(np.arange(3000) < 0.2e-6 * 896e6, 1 / 896e6, 1 / 960e6)
    clock = np.concatenate([[0.0], np.cumsum(periods)])
    ref = 0.5e-9 + np.arange(25) * TREF
    freq = cycle_frequency(ref, clock)
    assert freq[0] == pytest.approx(896e6, rel=1e-6)
    assert freq[-1] == pytest.approx(960e6, rel=1e-6)
    assert not np.any(np.isclose(freq, 2 * 896e6, rtol=0.1))


def test_cycle_frequency_needs_clock_edges_around_the_reference():
    clock = np.arange(100) / 896e6
    with pytest.raises(Unmeasurable):
        cycle_frequency(np.array([0.01e-9, 50e-9, 200e-9]), clock)
    with pytest.raises(Unmeasurable):
        cycle_frequency(np.array([1e-9, 2e-9]), np.array([0.0]))


@pytest.mark.parametrize("model, transistors, pct, index", [
    ([0.0, 100.0, 50.0], [0.0, 80.0, 90.0], 40.0, 2),
    ([0.0, 80.0, 90.0], [0.0, 100.0, 50.0], 40.0, 2),
    ([10.0, 0.0], [-10.0, 5.0], 20.0, 0),
    ([-10.0, 5.0], [10.0, 0.0], 20.0, 0),
])
def test_worst_difference_in_both_orders(model, transistors, pct, index):
    found, k = worst_difference(model, transistors, 100.0)
    assert found == pytest.approx(pct)
    assert k == index


@pytest.mark.parametrize("model, transistors", [([], []), ([1.0, np.nan], [1.0, 2.0]), ([1.0], [np.inf])])
def test_worst_difference_of_nothing_or_garbage_fails(model, transistors):
    with pytest.raises(Unmeasurable):
        worst_difference(model, transistors, 1.0)


def test_response_end():
    values = [100.0, 50.0, -20.0, 4.0, -3.0, 1.0, 0.0, 0.0]
    assert response_end(values, 0.0, 5.0) == 3
    with pytest.raises(SimulationError):
        response_end([100.0, 50.0, 20.0], 0.0, 5.0)


def test_periods_of_a_ratio_step():
    assert check_periods([N_FROM] * 5 + [N_TO] * 4) == 5
    for wrong in ([N_FROM] * 5 + [N_FROM - 1] + [N_TO] * 4, [N_FROM] * 5 + [N_TO, N_FROM] + [N_TO] * 3,
                  [N_FROM] * 9, [N_FROM, N_FROM] + [N_TO] * 5, [N_FROM] * 5 + [N_TO] * 2):
        with pytest.raises(Void):
            check_periods(wrong)


def test_divider_periods_count_output_edges():
    clock = np.arange(200) * 1.0
    assert divider_periods(np.array([0.5, 14.5, 28.5, 43.5]), clock) == [14, 14, 15]


# a whole record: ref with a phase step of Tref/8 at STEP_EDGE, fdiv that follows it, clk_out0 at N*fref

def square(phase_cycles, sharpness=40.0):
    return VDD / 2 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * phase_cycles)))


def record(lag_ps, k_request, k_last, dt=5e-12):
    """fdiv trails ref by lag_ps[k] at edge k; the output runs at N_FROM*fref, then N_TO*fref from the
    request edge on (in each cycle, N whole output cycles between fdiv edges)."""
    t0 = 2e-9
    ref_edges = t0 + np.arange(k_last + 3) * TREF + np.where(np.arange(k_last + 3) >= STEP_EDGE, TREF / 8, 0.0)
    fdiv_edges = ref_edges + np.asarray(lag_ps) * 1e-12
    clock = list(fdiv_edges[0] + 0.2e-9 - np.arange(N_FROM, 0, -1) * TREF / N_FROM)
    for k in range(len(fdiv_edges) - 1):
        n = N_TO if k >= k_request else N_FROM
        clock += list(fdiv_edges[k] + 0.2e-9 + np.arange(n) * (fdiv_edges[k + 1] - fdiv_edges[k]) / n)
    t = np.arange(0, ref_edges[-1] + TREF / 2, dt)

    def wave(edges, high):
        x = np.zeros_like(t)
        for e in edges:
            x[(t >= e) & (t < e + high)] = VDD
        return x

    data = {"time": t, "ref": wave(ref_edges, TREF / 2), "fdiv": wave(fdiv_edges, 1e-9),
            "clk_out0": wave(np.array(clock), 0.5 / 896e6), "vctrl": np.full_like(t, 0.4), "p0": np.zeros_like(t)}
    return data, ref_edges, fdiv_edges, np.array(clock)


def test_compare_reads_the_phase_error_and_frequency(tmp_path):
    k_request, k_last = 12, 24
    lag = np.zeros(k_last + 3)
    lag[STEP_EDGE:] = -200.0            # fdiv 200 ps ahead of the delayed reference
    data, ref, fdiv, clock = record(lag, k_request, k_last)
    error_model = np.zeros(k_last + 1)
    error_model[STEP_EDGE:] = -200e-12
    error_model[STEP_EDGE + 2] = -200e-12 + TREF / 8 * 0.3     # 30 % off at one edge
    freq_model = cycle_frequency(ref[:k_last + 1], clock)
    freq_model[k_request + 3] += 0.1 * FREF                       # 10 % off in one cycle
    figures, error, freq = compare(data, error_model, freq_model, TREF, FREF, k_request, k_last)
    assert error.size == k_last + 1 and freq.size == k_last
    assert figures["phase_step_err_pct"] == pytest.approx(30, abs=0.5)
    assert figures["phase_worst_edge"] == STEP_EDGE + 2
    assert figures["freq_step_err_pct"] == pytest.approx(10, abs=0.5)
    assert figures["freq_worst_cycle"] == k_request + 3
    assert figures["start_phase_ps"] == pytest.approx(0, abs=5)
    assert figures["ratio_step_period"] == k_request


def test_compare_of_a_short_record_fails():
    data, *_ = record(np.zeros(15), 6, 12)
    with pytest.raises(Unmeasurable):
        compare(data, np.zeros(30), np.zeros(30), TREF, FREF, 6, 25)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(Unmeasurable):
        read_data(tmp_path, "agree.dat", COLUMNS)
    path = tmp_path / "agree.dat"
    path.write_text("time ref fdiv clk_out0 vctrl\n" + "0 0 0 0 0\n" * 20)
    with pytest.raises(Unmeasurable):
        read_data(tmp_path, "agree.dat", COLUMNS)
    path.write_text("time ref fdiv clk_out0 vctrl p0\n" + "0 0 0 0 0 0\n" * 20 + "1 2 3\n")
    with pytest.raises(Unmeasurable):
        read_data(tmp_path, "agree.dat", COLUMNS)


def test_traces_written_and_read_back(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_agree", ROOT / "benches" / "plot_agree.py")
    plot_agree = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot_agree)
    from benches.agree.bench import write_traces

    error = np.linspace(-2e-9, 0, 21)
    freq = np.full(20, 896e6)
    write_traces(tmp_path / "traces.txt", error + 1e-12, freq + 1e6, error, freq)
    table = plot_agree.read_traces(tmp_path / "traces.txt")
    assert table.shape == (21, 5)
    assert table[3, 1] - table[3, 2] == pytest.approx(1.0)
    assert table[3, 3] - table[3, 4] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        plot_agree.read_traces(tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("0 1 2 3\n" * 20)
    with pytest.raises(ValueError):
        plot_agree.read_traces(tmp_path / "short.txt")


def test_span_curve_through_the_measured_points():
    from model.fit import span_curve
    from model.pll import Params, dlnf_dv, ring_frequency

    measured = {0.44: 868e6, 0.42: 930e6, 0.40: 992e6}
    curve = span_curve(measured)
    assert curve[:2] == (0.40, 0.44)
    params = Params(vdd=1.2, vwlo=0.24, vpre=0.39, vwhi=0.54, fref=FREF, r=2e3, c1=140e-12, c2=7e-12, g_leak=0,
                    r_hold=4e3, t_rst=200e-12, t_div=300e-12, div_high=1, tau_bias=1e-9, pump_v=(0.24, 0.54),
                    iup=(25e-6, 25e-6), idn=(25e-6, 25e-6), idle=(0, 0), ring={3: curve})
    for v, f in measured.items():
        assert ring_frequency(params, 3, v) == pytest.approx(f, rel=1e-9)
    # beyond the span ln f goes on with the end's slope
    slope = dlnf_dv(params, 3, 0.44)
    assert np.log(ring_frequency(params, 3, 0.46) / ring_frequency(params, 3, 0.44)) == pytest.approx(0.02 * slope)
    assert slope < 0


@pytest.mark.parametrize("measured", [{0.4: 9e8}, {0.4: 9e8, 0.42: -1.0}, {0.4: 9e8, 0.42: float("nan")}, {}])
def test_span_curve_of_too_few_or_bad_points_fails(measured):
    from model.fit import span_curve
    with pytest.raises(SimulationError):
        span_curve(measured)


def test_scale_band_moves_every_frequency_of_the_band_alone():
    from model.fit import scale_band, span_curve
    from model.pll import Params, ring_frequency

    curves = {3: span_curve({0.44: 868e6, 0.42: 930e6, 0.40: 992e6}), 4: span_curve({0.44: 1e9, 0.40: 1.1e9})}
    params = Params(vdd=1.2, vwlo=0.24, vpre=0.39, vwhi=0.54, fref=FREF, r=2e3, c1=140e-12, c2=7e-12, g_leak=0,
                    r_hold=4e3, t_rst=200e-12, t_div=300e-12, div_high=1, tau_bias=1e-9, pump_v=(0.24, 0.54),
                    iup=(25e-6, 25e-6), idn=(25e-6, 25e-6), idle=(0, 0), ring=curves)
    scaled = scale_band(params, 3, 0.997)
    for v in (0.35, 0.41, 0.43, 0.5):
        assert ring_frequency(scaled, 3, v) == pytest.approx(0.997 * ring_frequency(params, 3, v), rel=1e-12)
        assert ring_frequency(scaled, 4, v) == ring_frequency(params, 4, v)


def test_level_reads_the_transistors_against_the_model():
    from benches.agree.bench import level

    k_last = 6
    data, ref, _, clock = record(np.zeros(k_last + 3), k_last + 5, k_last)
    freq = cycle_frequency(ref[:3], clock)
    # edges read from the sampled record differ from the exact ones by a few parts in 1e4
    assert level(data, freq * 1.003, 2) == pytest.approx(1 / 1.003, abs=3e-4)
    assert level(data, freq / 1.003, 2) == pytest.approx(1.003, abs=3e-4)
    with pytest.raises(Unmeasurable):
        level(data, freq, 40)
