import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.logic import closed, macro, measure  # noqa: E402
from model import pll  # noqa: E402
from model.timing import read_timing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREF = 64e6


def synthetic():
    sys.path.insert(0, str(CASES))
    import model_synthetic

    return model_synthetic.params()


# output frequency after a hop

def test_frequency_error_known():
    target = 10 * FREF
    t_start = np.arange(6) / FREF
    t_end = t_start + 1 / FREF
    freq = target * (1 + np.array([0.05, 0.0, 2e-4, -5e-4, 1e-4, 0.0]))
    # the first cycle lies before the span
    assert measure.frequency_error(t_start, t_end, freq, target, 1 / FREF, 6 / FREF) == pytest.approx(5e-4)
    assert measure.frequency_error(t_start, t_end, freq, target, 0.0, 6 / FREF) == pytest.approx(0.05)


def test_frequency_error_worst_in_either_order():
    target = 12 * FREF
    t_start = np.arange(2) / FREF
    t_end = t_start + 1 / FREF
    for errors in ([3e-4, -8e-4], [-8e-4, 3e-4]):
        freq = target * (1 + np.array(errors))
        assert measure.frequency_error(t_start, t_end, freq, target, 0.0, 2 / FREF) == pytest.approx(8e-4)


def test_frequency_error_wrong_ratio_is_large():
    t_start = np.arange(4) / FREF
    t_end = t_start + 1 / FREF
    freq = np.full(4, 11 * FREF)
    assert measure.frequency_error(t_start, t_end, freq, 12 * FREF, 0.0, 4 / FREF) > 0.08


@pytest.mark.parametrize("start, end, freq, target", [
    ([0.0, 1.0], [1.0, 2.0], [1.0], 1.0),
    ([0.0, 1.0], [1.0, 2.0], [1.0, math.nan], 1.0),
    ([1.0, 0.0], [2.0, 1.0], [1.0, 1.0], 1.0),
    ([0.0, 1.0], [1.0, 2.0], [1.0, 1.0], 0.0),
    ([], [], [], 1.0),
])
def test_frequency_error_garbled(start, end, freq, target):
    with pytest.raises(ValueError):
        measure.frequency_error(start, end, freq, target, 0.0, 2.0)


def test_frequency_error_empty_span():
    with pytest.raises(ValueError):
        measure.frequency_error([0.0], [1.0], [1.0], 1.0, 0.5, 2.0)


# gated clock (D6)

def test_gate_spans_retimed():
    times = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    enables = [0, 1, 1, 0, 0, 1]
    freqs = np.full(6, 1e9)
    spans = measure.gate_spans(times, enables, freqs, 2)
    assert spans == [pytest.approx((2e-9, 5e-9)), pytest.approx((6e-9, 5e-9))]


def test_gate_spans_garbled():
    with pytest.raises(ValueError):
        measure.gate_spans([0.0, 1.0], [0, 2], [1.0, 1.0])
    with pytest.raises(ValueError):
        measure.gate_spans([0.0, 1.0], [0, 1], [1.0, -1.0])


def test_shortest_pulse_known():
    times = np.arange(4) * 1e-9
    ratios = np.full(4, 12)
    freqs = np.array([12, 12, 24, 12]) * FREF
    # twice the frequency halves the pulse; the sample outside the span is not judged
    assert measure.shortest_pulse(times, freqs, ratios, FREF, [(0.0, 1.5e-9)]) == pytest.approx(50.0)
    assert measure.shortest_pulse(times, freqs, ratios, FREF, [(0.0, 3e-9)]) == pytest.approx(25.0)
    assert measure.shortest_pulse(times, freqs, ratios, FREF, [(5e-9, 6e-9)]) is None


def test_shortest_pulse_either_order_and_spans():
    times = np.arange(4) * 1e-9
    ratios = np.full(4, 10)
    for freqs in ([10.5, 11.0, 10.0, 10.0], [10.0, 10.0, 11.0, 10.5]):
        freqs = np.array(freqs) * FREF
        spans = [(0.0, 1.5e-9), (1.8e-9, 3.5e-9)]
        assert measure.shortest_pulse(times, freqs, ratios, FREF, spans) == pytest.approx(50 * 10 / 11)


def test_shortest_pulse_stopped_clock_with_gate_open():
    times = np.arange(3) * 1e-9
    assert measure.shortest_pulse(times, [8 * FREF, 0.0, 8 * FREF], [8, 8, 8], FREF, [(0.0, 3e-9)]) == 0.0


@pytest.mark.parametrize("freqs, ratios, fref", [
    ([FREF, FREF], [8, 16], FREF),
    ([FREF, -FREF], [8, 8], FREF),
    ([FREF, math.inf], [8, 8], FREF),
    ([FREF], [8, 8], FREF),
    ([FREF, FREF], [8, 8], 0.0),
])
def test_shortest_pulse_garbled(freqs, ratios, fref):
    with pytest.raises(ValueError):
        measure.shortest_pulse([0.0, 1e-9], freqs, ratios, fref, [(0.0, 1.0)])


# the macro against the model

def test_macro_edges_follow_the_model():
    """Released in lock in band 3 at N = 12, the macro's fdiv rises are the model's own loop's."""
    params = synthetic()
    band, n = 3, 12
    loop = pll.Loop(params, band, n)
    loop.run(loop.ref_time(200))
    ours = macro.Macro(params)
    ours.apply(1, 0, band, n - 8)
    v = pll.lock_point(params, n, band)
    ours.x = np.full(3, v)
    ours.samples = [0, 0, 1]
    ours.targets = [(n, "rise")]
    ours.phase = n - (ours.t_ref0 - params.t_div) * pll.ring_frequency(params, band, v)
    while ours.t < loop.ref_time(200):
        ours.next_edge(ours.t + ours.tref)
    assert len(ours.fdiv_rises) == len(loop.fdiv_rises) > 150
    assert np.allclose(ours.fdiv_rises, loop.fdiv_rises, rtol=0, atol=1e-14)


def test_macro_ref_stops_and_dead_ring():
    params = synthetic()
    ours = macro.Macro(params)
    ours.apply(1, 1, 3, 4)
    ours.ref_running = False
    seen = set()
    while ours.t < 1e-6:
        edge = ours.next_edge(ours.t + ours.tref)
        if edge:
            seen.add(edge[0])
    assert seen == {"fdiv"}
    ours.dead = True
    ours.ref_running = True
    seen = set()
    while ours.t < 2e-6:
        edge = ours.next_edge(ours.t + ours.tref)
        if edge:
            seen.add(edge[0])
    assert seen == {"ref_clk"}


def test_blend_ends_and_middle():
    cold = synthetic()
    hot = macro.faster(cold, 1.2)
    assert pll.ring_frequency(macro.blend(cold, hot, 0.0), 2, cold.vpre) == pytest.approx(pll.ring_frequency(cold, 2, cold.vpre))
    assert pll.ring_frequency(macro.blend(cold, hot, 1.0), 2, cold.vpre) == pytest.approx(1.2 * pll.ring_frequency(cold, 2, cold.vpre))
    assert pll.ring_frequency(macro.blend(cold, hot, 0.5), 2, cold.vpre) == pytest.approx(math.sqrt(1.2) * pll.ring_frequency(cold, 2, cold.vpre))
    with pytest.raises(ValueError):
        macro.faster(cold, 0.0)


def test_near_thresholds():
    params = synthetic()
    low, high = macro.near_thresholds(params, 0.1)
    assert low == pytest.approx(params.vwlo + 0.1 * (params.vwhi - params.vwlo))
    assert high == pytest.approx(params.vwhi - 0.1 * (params.vwhi - params.vwlo))
    ours = macro.Macro(params)
    ours.x = [low - 1e-3] * 3
    assert ours.near((low, high)) == (1, 0)
    ours.x = [high + 1e-3] * 3
    assert ours.near((low, high)) == (0, 1)


# results and figures

def test_results_read():
    found = closed.results(CASES / "logic_results.xml", ("calibrate", "hops", "holdover"))
    assert found == {"calibrate": True, "hops": False, "holdover": True}


def test_results_missing_case_garbled_or_absent(tmp_path):
    with pytest.raises(closed.BenchError):
        closed.results(CASES / "logic_results.xml", ("calibrate", "hops", "holdover", "drift"))
    with pytest.raises(closed.BenchError):
        closed.results(CASES / "logic_results_garbled.xml", ("calibrate",))
    with pytest.raises(closed.BenchError):
        closed.results(tmp_path / "results.xml")


def test_cases_listed():
    text = (Path(closed.__file__).parent / "cases.py").read_text()
    defined = re.findall(r"^@cocotb\.test\(.*\)\nasync def (\w+)\(dut\)", text, re.M)
    assert tuple(defined) == closed.CASES


def test_figures_count_failures(tmp_path):
    (tmp_path / "figures.json").write_text(json.dumps({"hops_checked": 12, "refstop_failed": 1}))
    found, failed = closed.figures(tmp_path, {"calibrate": True, "hops": False, "drift": False})
    assert found["failures"] == 2 and failed == ["drift", "hops"]
    assert found["hops_checked"] == 12


def test_figures_missing(tmp_path):
    with pytest.raises(closed.BenchError):
        closed.figures(tmp_path, {"calibrate": True})
    (tmp_path / "figures.json").write_text(json.dumps({"hops_checked": 14}))
    with pytest.raises(closed.BenchError):
        closed.figures(tmp_path, {"calibrate": True})


# the drift case's headers and ratio

def test_header_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with closed.header_at(tmp_path / "cold", -40):
        text = Path(closed.os.environ["SIGNOFF_HEADER"]).read_text()
        assert ".temp -40\n" in text and ".temp 27" not in text and "mos_tt" in text
    assert closed.os.environ["SIGNOFF_HEADER"] == str(header)


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.2\n", "* tt\n.temp 27\n.temp 30\n"])
def test_header_without_one_temperature(tmp_path, monkeypatch, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(closed.BenchError):
        with closed.header_at(tmp_path / "hot", 125):
            pass


def test_drift_ratio():
    """Band 3 serves N = 13, 14 and 15 cold; twice as fast hot, it is furthest from 13 fref."""
    timing = read_timing()
    cold = [400e6 * 1.3 ** band for band in range(8)]
    hot = [2 * f if band == 3 else f for band, f in enumerate(cold)]
    assert closed.drift_ratio(cold, hot, timing) == 13
    hot = [2 * f if band == 1 else f for band, f in enumerate(cold)]
    assert closed.drift_ratio(cold, hot, timing) == 8


def test_compile_failure_raises(tmp_path):
    with pytest.raises(closed.BenchError):
        closed.simulate(tmp_path, design=[CASES / "logic_garbled.sv"])
