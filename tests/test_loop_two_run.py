"""The loop bench's second run at ss_hot and ff_cold: the start's figures in benches/loop_post.py (--preset)
and the void rule in benches/loop/bench.py, on made-up records.

A preset record: hold low throughout, ref's first rising edge at T0, fdiv's first one E earlier (or
later), clk_out0 at exactly 15 x fref, and vctrl stepping by STEP at the first comparison.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.loop.bench import (N, Void, capture_time, check_log, check_start, deck_figures, deck_text,  # noqa: E402
                                pfd_idle, state_values)
from model.spice import SimulationError  # noqa: E402

POST = ROOT / "benches" / "loop_post.py"
VDD, FREF = 1.2, 64e6
T0 = 10e-9
E = 250e-12
STEP = 1e-3
LOG = """Total analysis time (seconds) = 4.0
Accepted timepoints = 2000
steps_total = 1E+04
Total elapsed time (seconds) = 50
"""


def square(phase_cycles, sharpness=40.0):
    return VDD / 2 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * phase_cycles)))


def write_preset(folder, lead=E, step=STEP, hold_high=False, cycles=26, dt=4e-12):
    """fdiv's first edge `lead` before ref's; vctrl steps by `step` 200 ps after the later of them."""
    t = np.arange(0, cycles / FREF, dt)
    ref = square(FREF * (t - T0))
    fdiv = square(FREF * (t - T0 + lead))
    clk = square(N * FREF * (t - T0 + lead) - 0.3)
    vctrl = 0.4 + step * (t > max(T0, T0 - lead) + 200e-12)
    hold = np.full_like(t, VDD if hold_high else 0.0)
    starts = T0 + np.arange(cycles) / FREF
    up = np.zeros_like(t)
    for s in starts:
        up[(t >= s) & (t < s + 200e-12)] = VDD
    dn = np.roll(up, -int(round(lead / dt)))
    columns = {"time": t, "clk_out0": clk, "ref": ref, "fdiv": fdiv, "vctrl": vctrl, "hold": hold,
               "up": up, "dn": dn, "isup": np.full_like(t, 5e-3)}
    with open(folder / "loop.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    (folder / "run.log").write_text(LOG)


def post(folder, *args):
    return subprocess.run([sys.executable, str(POST), *args, str(folder)], capture_output=True, text=True)


def figures(folder):
    out = post(folder, "--preset")
    assert out.returncode == 0, out.stderr
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.stdout.splitlines())}


@pytest.mark.parametrize("lead, step", [(E, STEP), (-E, -STEP), (E, -2 * STEP)])
def test_start_phase_and_first_step(tmp_path, lead, step):
    write_preset(tmp_path, lead, step)
    f = figures(tmp_path)
    assert f["start_phase_ps"] == pytest.approx(-lead * 1e12, abs=1)
    assert f["correction_mv"] == pytest.approx(step * 1e3, rel=0.02)
    assert [f[f"fdiv_period_{k}"] for k in (1, 2, 3)] == [N, N, N]
    assert f["locked"] == 1
    assert f["static_phase_ps"] == pytest.approx(E * 1e12, abs=1)


def test_preset_record_with_hold_asserted_fails(tmp_path):
    write_preset(tmp_path, hold_high=True)
    assert post(tmp_path, "--preset").returncode != 0


def test_preset_record_read_as_a_release_fails(tmp_path):
    # without --preset the record must hold a release of hold
    write_preset(tmp_path)
    assert post(tmp_path).returncode != 0


def test_missing_or_garbled_preset_record_fails(tmp_path):
    assert post(tmp_path, "--preset").returncode != 0
    write_preset(tmp_path)
    path = tmp_path / "loop.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [lines[1] + " 7"] + lines[2:]) + "\n")
    assert post(tmp_path, "--preset").returncode != 0


def start(periods=(N, N, N), phase=-250.0, step=0.5):
    found = {f"fdiv_period_{k}": p for k, p in enumerate(periods, 1)}
    found.update(start_phase_ps=phase, correction_mv=step)
    return found


def test_a_clean_start_is_accepted():
    check_start(start())
    check_start(start(phase=250.0, step=-0.5))


@pytest.mark.parametrize("periods", [(N - 1, N, N), (N, N + 1, N), (N, N, 8), (N, N)])
def test_void_unless_the_first_three_periods_equal_n(periods):
    with pytest.raises(Void):
        check_start(start(periods))


@pytest.mark.parametrize("phase, step", [(-250.0, -0.5), (250.0, 0.5), (-250.0, 0.0), (float("nan"), 0.5)])
def test_void_unless_the_first_step_opposes_the_phase(phase, step):
    with pytest.raises(Void):
        check_start(start(phase=phase, step=step))


def test_void_without_the_start_figures():
    found = start()
    del found["correction_mv"]
    with pytest.raises(Void):
        check_start(found)


def test_deck_echoes_missing_or_garbled_fail():
    output = "probe_fdiv_ns = 21.5\nsteps_total = 6.5E+04\n"
    assert deck_figures(output, ("probe_fdiv_ns", "steps_total")) == {"probe_fdiv_ns": 21.5, "steps_total": 65000}
    with pytest.raises(SimulationError):
        deck_figures(output, ("probe_fdiv_ns", "steps_final"))
    with pytest.raises((SimulationError, ValueError)):
        deck_figures("probe_fdiv_ns = nokit\n", ("probe_fdiv_ns",))


def test_deck_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        deck_text(ROOT / "benches" / "loop" / "preset.sp")


STOPPED = """1 : condition met: stop  when time > 1.0625e-06
doAnalyses: Too many iterations without convergence

tran simulation interrupted
"""


def test_a_stop_condition_is_no_failure():
    check_log("Circuit: rollingrate loop bench\nWarning: Dynamic gmin stepping failed\n" + STOPPED)


@pytest.mark.parametrize("line", ["doAnalyses: Too many iterations without convergence",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
                                  "Error: no such vector v(xpll.nokit)"])
def test_a_failed_step_without_a_stop_fails(line):
    with pytest.raises(SimulationError):
        check_log("Circuit: rollingrate loop bench\n" + line + "\n")


def test_pfd_starts_idle():
    nodes = pfd_idle(1.14)
    assert nodes["xpll.xpfd.qu"] == 0 and nodes["xpll.xpfd.qd"] == 0
    assert all(nodes[f"xpll.xpfd.{name}"] == 1.14 for name in ("fua", "fub", "fda", "fdb"))


def clocks(first_rise=3e-9, high=3, period=1.04e-9, dt=5e-12, length=45e-9):
    """ckd at `period`, fdiv rising every N ckd cycles from first_rise and high for `high` of them."""
    t = np.arange(0, length, dt)
    ckd = square((t - 0.3 * period) / period)
    phase = (t - first_rise) / (N * period)
    fdiv = np.where((phase >= 0) & (np.mod(phase, 1) < high / N), VDD, 0.0)
    return t, fdiv, ckd


@pytest.mark.parametrize("high", [1, 3])
def test_capture_after_the_second_high_time(high):
    period = 1.04e-9
    t, fdiv, ckd = clocks(high=high, period=period)
    second_fall = 3e-9 + N * period + high * period
    first_ckd = 0.3 * period + np.ceil((second_fall - 0.3 * period) / period) * period
    assert capture_time(t, fdiv, ckd, VDD / 2) == pytest.approx(first_ckd + 0.25 * period, abs=10e-12)


def test_capture_without_two_fdiv_edges_fails():
    t, fdiv, ckd = clocks(first_rise=30e-9)
    with pytest.raises(SimulationError):
        capture_time(t, fdiv, ckd, VDD / 2)


def test_state_values_read_and_refuse():
    printed = "v(xpll.xdiv.x1.a1)[1012] = 1.140000000000e+00\nv(fdiv)[1012] = 3.2e-07\n"
    assert state_values(printed, ["xpll.xdiv.x1.a1", "fdiv"]) == {"xpll.xdiv.x1.a1": 1.14, "fdiv": 3.2e-07}
    with pytest.raises(SimulationError):
        state_values(printed, ["xpll.xdiv.x1.a1", "xpll.xdiv.x1.nokit"])
    with pytest.raises(SimulationError):
        state_values("v(fdiv)[1012] = nan\n", ["fdiv"])
    with pytest.raises(SimulationError):
        state_values("v(fdiv)[1012] = 1.1.4\n", ["fdiv"])
