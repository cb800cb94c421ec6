import time
from pathlib import Path

import numpy as np

from benches import loop_post
from benches.loop.bench import (KIT_CELLS, band_bits, capture_state, deck_figures, deck_text, figure, ic_lines,
                                pfd_idle, run_deck)
from model import pll
from model.fit import refine_band, scale_band
from model.spice import SimulationError, children_cpu

DECK = Path(__file__).resolve().parent / "step.sp"
COLUMNS = ("ref", "fdiv", "clk_out0", "vctrl", "p0")
ECHOES = ("probe_fdiv_ns", "probe_ref_path_ps", "steps_final", "steps_total")
# the ratio's flip-flop as the logic's
CELLS = KIT_CELLS + ("sg13g2_dfrbp_1",)

N_FROM, N_TO = 14, 15
# the ring measured where the run takes it, from N = 13.5 to 15.5
SPAN = (N_FROM - 0.5, (N_FROM + N_TO) / 2, N_TO + 0.5)
LOCK_CYCLES = 300      # the model's cycles from its lock point before edge 0
STEP_EDGE = 4          # the first reference edge delayed by Tref/8
SETTLED = 0.05         # a response has ended once it stays within 5 % of its step, a quarter of the limit
MARGIN = 4             # reference cycles kept after a response has ended
TAIL = 200             # cycles the model runs past a step to see it end
START_TOLERANCE = 20e-12
CALIBRATION_EDGES = 2  # cycles of the transistors' start that set the band's level
NEVER = 10 ** 6        # an edge beyond every run
MAX_LEVEL = 0.02


class Void(Exception):
    pass


# the model's run, which sets the transistors' start, the request and the end

def model_loop(params, band, k_request, k_last):
    """Locked at N_FROM from the lock point; edge 0 is LOCK_CYCLES edges in. Returns the loop run past
    edge k_last and its state a quarter cycle before edge 0 (vctrl, C1, bias)."""
    tref = 1 / params.fref
    first = LOCK_CYCLES
    loop = pll.Loop(params, band, N_FROM, ref_offset=lambda k: tref / 8 if k >= first + STEP_EDGE else 0.0)
    loop.run(loop.ref_time(first) - tref / 4)
    start = loop.x.copy()
    if k_request is not None:
        loop.run(loop.ref_time(first + k_request) - tref / 4)
        loop.request_ratio(N_TO)
    loop.run(loop.ref_time(first + k_last + 1) + tref / 4)
    return loop, start


def model_traces(loop):
    """Phase error at each reference edge and the output frequency over each reference cycle, from edge 0."""
    _, error = pll.phase_error(loop)
    _, _, freq = pll.cycle_frequency(loop)
    return error[LOCK_CYCLES:], freq[LOCK_CYCLES:]


def response_end(values, final, band):
    """Index after which values stay within +-band of final; the response must end inside the run."""
    end = loop_post.first_in_band(np.asarray(values), final, band)
    if end >= len(values) - 1:
        raise SimulationError("model: a step response has not ended within the run")
    return int(end)


def plan(params, band):
    """Request edge and last edge from the model: each step runs until its response has ended."""
    tref = 1 / params.fref
    loop, _ = model_loop(params, band, None, STEP_EDGE + TAIL)
    error, _ = model_traces(loop)
    k_request = STEP_EDGE + response_end(error[STEP_EDGE:], error[0], SETTLED * tref / 8) + MARGIN
    loop, _ = model_loop(params, band, k_request, k_request + TAIL)
    _, freq = model_traces(loop)
    k_last = k_request + response_end(freq[k_request:], N_TO * params.fref, SETTLED * params.fref) + MARGIN
    return k_request, k_last


# measurements

def cycle_frequency(ref, clock):
    """Output cycles between consecutive reference edges (clock edges interpolated) over their spacing."""
    ref, clock = np.asarray(ref), np.asarray(clock)
    if clock.size < 2 or ref.size < 2 or ref[0] < clock[0] or ref[-1] > clock[-1]:
        raise loop_post.Unmeasurable("reference edges outside the span of the output's edges")
    cycles = np.interp(ref, clock, np.arange(clock.size))
    return np.diff(cycles) / np.diff(ref)


def worst_difference(model, transistors, size):
    """Largest |model - transistors| as a percentage of the step's size, and its index."""
    difference = np.abs(np.asarray(model, float) - np.asarray(transistors, float))
    if difference.size == 0 or not np.all(np.isfinite(difference)):
        raise loop_post.Unmeasurable("a step's window has no edges or an edge with no match")
    k = int(np.argmax(difference))
    return 100 * difference[k] / size, k


def divider_periods(fdiv, clock):
    """Output cycles in each fdiv period."""
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(fdiv[:-1], fdiv[1:])]


def check_periods(counts):
    """N_FROM until the ratio step, then N_TO: no other count and no wrong-way period between them."""
    k = counts.index(N_TO) if N_TO in counts else len(counts)
    if k < 3 or len(counts) - k < 3 or counts != [N_FROM] * k + [N_TO] * (len(counts) - k):
        raise Void(f"fdiv periods {counts}: not {N_FROM} then {N_TO}")
    return k


def compare(data, error_model, freq_model, tref, fref, k_request, k_last):
    """The step figures, and the transistors' phase error at each edge and frequency over each cycle,
    edge for edge against the model's from edge 0."""
    t = data["time"]
    half = loop_post.supply(data) / 2
    ref = loop_post.crossings(t, data["ref"], half)
    fdiv = loop_post.crossings(t, data["fdiv"], half)
    clock = loop_post.crossings(t, data["clk_out0"], half)
    if ref.size < k_last + 1 or len(error_model) < k_last + 1 or len(freq_model) < k_last:
        raise loop_post.Unmeasurable(f"{ref.size} reference edges and {len(error_model)} model edges "
                                     f"for a run to edge {k_last}")
    ref = ref[:k_last + 1]
    error = loop_post.phase_errors(ref, fdiv, tref)
    freq = cycle_frequency(ref, clock)
    phase_pct, k_phase = worst_difference(error_model[STEP_EDGE:k_request + 1], error[STEP_EDGE:k_request + 1], tref / 8)
    freq_pct, k_freq = worst_difference(freq_model[k_request:k_last], freq[k_request:k_last], fref)
    start = np.abs(np.asarray(error_model[:STEP_EDGE]) - error[:STEP_EDGE])
    fdiv = fdiv[fdiv < ref[-1]]
    figures = {
        "phase_step_err_pct": phase_pct,
        "phase_worst_edge": STEP_EDGE + k_phase,
        "freq_step_err_pct": freq_pct,
        "freq_worst_cycle": k_request + k_freq,
        "start_phase_ps": error[0] * 1e12,
        "start_err_ps": float(np.max(start)) * 1e12,
        "static_phase_model_ps": float(error_model[k_request]) * 1e12,
        "static_phase_transistors_ps": float(error[k_request]) * 1e12,
        "ratio_step_period": check_periods(divider_periods(fdiv, clock)),
    }
    return figures, error, freq


def write_traces(path, error_model, freq_model, error, freq):
    """Both loops' responses, a reference edge a line, for the plot."""
    k = np.arange(len(error))
    freq = np.append(freq, np.nan)
    table = np.column_stack([k, error_model[:k.size] * 1e12, error * 1e12,
                             np.append(freq_model[:k.size - 1], np.nan) / 1e6, freq / 1e6])
    np.savetxt(path, table, fmt="%.6g", header="edge phase_model_ps phase_transistors_ps freq_model_mhz "
               "freq_transistors_mhz (frequency over the cycle that starts at the edge)")


# the bench

def transistor_run(folder, params, start, state, phase, k_step, k_request, k_last):
    """The deck from the model's start and the held run's ring, converter and divider nodes."""
    vdd = params.vdd
    deck_params = {"hold_c": 0, "phase": phase, "kstep": k_step, "kreq": k_request, "kend": k_last}
    filter_state = {"xpll.vctrl": float(start[0]), "xpll.xlf.vc1": float(start[1])}
    output = run_deck(folder, deck_text(DECK, state["params"] | deck_params,
                                        ic_lines(state["nodes"] | filter_state | pfd_idle(vdd)), CELLS))
    return deck_figures(output, ECHOES), loop_post.read_data(folder, "agree.dat", COLUMNS)


def held_state(folder, params, band, start):
    vdd = params.vdd
    deck_params = band_bits(band) | {"phase": 0.0, "kstep": NEVER, "kreq": NEVER, "kend": NEVER}
    filter_state = {"xpll.vctrl": float(start[0]), "xpll.xlf.vc1": float(start[1])}
    unbalanced = {"xpll.ckp": vdd, "xpll.ckn": 0.5 * vdd}
    nodes, t_capture = capture_state(folder, deck_params, ic_lines(unbalanced | filter_state | pfd_idle(vdd)),
                                     DECK, CELLS)
    figure("state_capture_ns", t_capture * 1e9)
    figure("state_nodes", len(nodes))
    return {"params": band_bits(band), "nodes": nodes}


def level(data, freq_model, edges):
    """The transistors' output frequency over the first cycles against the model's."""
    t = data["time"]
    half = loop_post.supply(data) / 2
    ref = loop_post.crossings(t, data["ref"], half)
    clock = loop_post.crossings(t, data["clk_out0"], half)
    if ref.size < edges + 1:
        raise loop_post.Unmeasurable(f"{ref.size} reference edges in the calibration run")
    return float(np.mean(cycle_frequency(ref[:edges + 1], clock)) / np.mean(freq_model[:edges]))


def run(folder, params, timing):
    """After the fit: the model's run, then the transistor deck from the model's start, and the comparison."""
    started = time.process_time()
    cpu = children_cpu()
    folder = Path(folder)
    band = pll.band_search(params, N_TO, timing)
    span = [pll.lock_point(params, n, band) for n in SPAN]
    params, measured = refine_band(folder, params, band, span)
    for name, v in zip(("low", "mid", "high"), span):
        figure(f"span_{name}_v", v)
        figure(f"span_{name}_mhz", measured[v] / 1e6)

    # The pump's pulses and the macro around the ring move its frequency by a few tenths of a percent
    # from the ring bench's, so the loop would not start in lock: the band's level is taken from the
    # transistors' first cycles at the model's start, with no step, and the start is set again.
    loop, start = model_loop(params, band, None, CALIBRATION_EDGES)
    error_model, freq_model = model_traces(loop)
    state = held_state(folder / "transistors" / "state", params, band, start)
    _, data = transistor_run(folder / "calibration", params, start, state, float(error_model[0]), NEVER, NEVER,
                             CALIBRATION_EDGES)
    ratio = level(data, freq_model, CALIBRATION_EDGES)
    if abs(ratio - 1) > MAX_LEVEL:
        raise SimulationError(f"the transistors run {100 * (ratio - 1):.3g} % off the model at its start")
    params = scale_band(params, band, ratio)
    figure("level_pct", 100 * (ratio - 1))

    k_request, k_last = plan(params, band)
    loop, start = model_loop(params, band, k_request, k_last)
    error_model, freq_model = model_traces(loop)
    figure("band", band)
    figure("vlock_n14_v", pll.lock_point(params, N_FROM, band))
    figure("request_edge", k_request)
    figure("last_edge", k_last)
    figure("model_start_phase_ps", error_model[0] * 1e12)
    figure("model_cpu_min", (time.process_time() - started) / 60)

    run_folder = folder / "transistors"
    figures, data = transistor_run(run_folder, params, start, state, float(error_model[0]), STEP_EDGE, k_request,
                                   k_last)
    found, error, freq = compare(data, error_model, freq_model, 1 / params.fref, params.fref, k_request, k_last)
    write_traces(run_folder / "traces.txt", error_model, freq_model, error, freq)
    figures |= found
    figures |= loop_post.run_time(run_folder)
    if abs(figures["start_phase_ps"] * 1e-12 - error_model[0]) > START_TOLERANCE:
        raise Void(f"the transistors start at {figures['start_phase_ps']:.4g} ps, the model at "
                   f"{error_model[0] * 1e12:.4g} ps")
    for name, value in figures.items():
        figure(name, value)
    figure("cpu_min", (children_cpu() - cpu + time.process_time() - started) / 60)
