import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from benches import loop_post
from model import pll
from model.fit import fit, kit_cells
from model.spice import Session, SimulationError, children_cpu, crossings, write_spiceinit
from model.timing import read_timing

ROOT = Path(__file__).resolve().parents[2]
FULL_DECK = ROOT / "benches" / "loop.sp"
PRESET_DECK = Path(__file__).resolve().parent / "preset.sp"

N = 15
# the full acquisition runs at tt (lock_typical); the other corners take the two runs
FULL_CORNERS = ("tt",)
FULL_ECHOES = ("steps_final", "steps_total")
PRESET_ECHOES = ("probe_fdiv_ns", "probe_ref_path_ps", "steps_final", "steps_total")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_nand2b_1", "sg13g2_nor2_1", "sg13g2_nor2_2",
             "sg13g2_lgcp_1", "sg13g2_buf_8", "sg13g2_buf_16", "sg13g2_dlygate4sd2_1")

# model run
MODEL_RUN = 6e-6          # after release
SETTLE_BAND = loop_post.SETTLE_BAND
LOCK_CYCLES = 20          # cycles averaged for the lock state

# transistor run: fdiv ahead of ref by PHASE_ERROR at the first comparison
PHASE_ERROR = 250e-12
# state run for the preset: every node of the ring (flat in the vco's extraction), the converter with its clock gate, and the divider
STATE_RUN = 45e-9
STATE_STEP = 20e-12
STATE_NODES = re.compile(r"^(xpll\.xvco\.xring[._]\S+|xpll\.(xd2s|xdiv)\.\S+|xpll\.(ckp|ckn|ck|ckd)|fdiv|clk_out[0-3]|xpll\.xb[0-3]\.net1)$")
MIN_STATE_NODES = 100


FAILURE = re.compile(r"(?i)(^|\s)(error|aborted|singular|timestep too small|without convergence)")


class Void(Exception):
    pass


def figure(name, value):
    print(loop_post.line(name, value), flush=True)


# decks

def deck_parts(path, params=None, lines=(), cells=KIT_CELLS):
    """Title, and the kit cells, the run's parameters and lines ahead of the committed deck's body."""
    title, body = Path(path).read_text().split("\n", 1)
    parts = [kit_cells(cells)]
    parts += [f".param {name}={value:.12g}" for name, value in (params or {}).items()]
    parts += list(lines)
    return title, "\n".join(parts) + "\n" + body.replace("$ROOT", str(ROOT))


def deck_text(path, params=None, lines=(), cells=KIT_CELLS):
    """The corner's header and cells ahead of deck_parts."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    title, body = deck_parts(path, params, lines, cells)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def check_log(text):
    """An ngspice error fails the run. A `stop when` condition ends its transient with the message of a
    failed step, which the deck's `resume` continues: that one is accepted."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith(("Warning:", "Note:", "OSDI(debug)", "Circuit:")):
            continue
        if FAILURE.search(line):
            stopped = k > 0 and "condition met: stop" in lines[k - 1]
            if not (stopped and "without convergence" in line):
                raise SimulationError(f"ngspice: {line.strip()}")


def run_deck(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    log = folder / "run.log"
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} (see {log})")
    check_log(output)
    return output


# run 1: the model's settling run

def model_run(params, timing):
    """Band search at vpre, release, acquisition: the product's sequence on the model."""
    acquired = pll.acquire(params, N, timing, MODEL_RUN)
    loop = acquired.loop
    t_ref, error = pll.phase_error(loop)
    after = t_ref > acquired.t_release
    settle = pll.phase_settle_time(t_ref[after], error[after], SETTLE_BAND, acquired.t_release, LOCK_CYCLES)
    t_start, t_end, freq = pll.cycle_frequency(loop)
    freq_settle = pll.settle_time(t_start, t_end, freq, N * params.fref, 1e-3, acquired.t_release)
    if acquired.t_lock is None:
        raise SimulationError(f"model: no lock within {MODEL_RUN * 1e6:g} us of release")
    return {
        "model_band": acquired.band,
        "model_vlock_v": float(np.mean(loop.v_at_ref[-LOCK_CYCLES:])),
        "model_vc1_v": float(loop.x[1]),
        "model_lock_us": (acquired.t_lock - acquired.t_release) * 1e6,
        "model_settle_us": settle * 1e6,
        "model_freq_settle_us": freq_settle * 1e6,
        "model_phase_ps": float(np.mean(error[-LOCK_CYCLES:])) * 1e12,
    }


# run 2: the transistor loop started in lock

def check_start(figures, n=N):
    """The run is void unless the divider counts N from its first period and the first pump step
    opposes the start's phase error."""
    periods = [figures.get(f"fdiv_period_{k}") for k in range(1, loop_post.FIRST_PERIODS + 1)]
    if periods != [n] * loop_post.FIRST_PERIODS:
        raise Void(f"first fdiv periods {periods}, not {n}")
    phase, step = figures.get("start_phase_ps"), figures.get("correction_mv")
    if phase is None or step is None or not (np.isfinite(phase) and np.isfinite(step)):
        raise Void("no start phase or first correction")
    if phase == 0 or step == 0 or math.copysign(1, phase) == math.copysign(1, step):
        raise Void(f"start phase {phase:.4g} ps and first step of vctrl {step:.4g} mV: not a correction")


def capture_state(folder, params, lines, deck=PRESET_DECK, cells=KIT_CELLS):
    """Ring, divider and gate nodes a quarter output cycle after the first ckd edge that follows fdiv's
    second high time, in a run of the deck from the same start with hold asserted (a held PFD pumps nothing)."""
    title, body = deck_parts(deck, params | {"hold_c": 1}, lines, cells)
    body = re.sub(r"^\.control.*?^\.endc\s*$|^\.end\s*$", "", body, flags=re.S | re.M)
    session = Session(folder, "state", title, body)
    try:
        session.command(f"tran {STATE_STEP:.4g} {STATE_RUN:.4g} 0 {STATE_STEP:.4g}")
        data = session.table("clocks.txt", "wrdata clocks.txt v(fdiv) v(xpll.ckd)")
        t, fdiv, ckd = data[:, 0], data[:, 1], data[:, 2]
        capture = capture_time(t, fdiv, ckd, 0.5 * float(os.environ["SIGNOFF_VDD"]))
        index = int(np.searchsorted(t, capture))
        names = [name for name in re.findall(r"^\s*(\S+)\s*: voltage", session.command("display"), re.M)
                 if STATE_NODES.match(name)]
        if len(names) < MIN_STATE_NODES:
            raise SimulationError(f"state run: only {len(names)} ring, divider and gate nodes")
        printed = session.command(*(f"print v({name})[{index}]" for name in names))
    finally:
        session.close()
    return state_values(printed, names), t[index]


def capture_time(t, fdiv, ckd, half):
    """A quarter ckd cycle after the first ckd rise that follows fdiv's second high time."""
    rises = crossings(t, fdiv, half)
    falls = crossings(t, fdiv, half, rising=False)
    ckd_edges = crossings(t, ckd, half)
    if rises.size < 2:
        raise SimulationError(f"state run: {rises.size} fdiv edges in {t[-1] * 1e9:.4g} ns")
    falls = falls[falls > rises[1]]
    after = ckd_edges[ckd_edges > falls[0]] if falls.size else ckd_edges[:0]
    if after.size < 2:
        raise SimulationError("state run: no whole ckd cycle after fdiv's second high time")
    return after[0] + 0.25 * (after[1] - after[0])


def state_values(printed, names):
    """Node voltages from ngspice's `print v(NODE)[INDEX]` lines; every node must have a number."""
    values = dict(re.findall(r"^v\((\S+)\)\[\d+\] = (\S+)\s*$", printed, re.M))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"state run: no value for {missing[:3]}")
    try:
        state = {name: float(values[name]) for name in names}
    except ValueError as why:
        raise SimulationError(f"state run: {why}") from None
    if not all(np.isfinite(list(state.values()))):
        raise SimulationError("state run: a node voltage that is not a number")
    return state


def pfd_idle(vdd):
    """Both of the PFD's dynamic flops precharged and not set: with ref and fdiv low their second
    stage floats, and the operating point can leave up or dn asserted."""
    nodes = {f"xpll.xpfd.{name}": vdd for name in ("fua", "fub", "fda", "fdb")}
    return nodes | {"xpll.xpfd.qu": 0.0, "xpll.xpfd.qd": 0.0}


def ic_lines(nodes):
    return [f".ic v({name})={value:.9g}" for name, value in nodes.items()]


def band_bits(band):
    return {f"band{k}_c": (band >> k) & 1 for k in range(3)}


def transistor_run(folder, model):
    params = band_bits(model["model_band"]) | {"terror": PHASE_ERROR}
    filter_state = {"xpll.vctrl": model["model_vlock_v"], "xpll.xlf.vc1": model["model_vc1_v"]}
    vdd = float(os.environ["SIGNOFF_VDD"])
    unbalanced = {"xpll.ckp": vdd, "xpll.ckn": 0.5 * vdd}
    state, t_capture = capture_state(folder / "state", params, ic_lines(unbalanced | filter_state | pfd_idle(vdd)))
    figure("state_capture_ns", t_capture * 1e9)
    figure("state_nodes", len(state))
    start = state | filter_state | pfd_idle(vdd)
    output = run_deck(folder, deck_text(PRESET_DECK, params | {"hold_c": 0}, ic_lines(start)))
    figures = deck_figures(output, PRESET_ECHOES) | loop_post.measure(folder, preset=True)
    check_start(figures)
    return figures


# the bench

def deck_figures(output, names):
    """Figures that the deck echoes, as signoff prints a deck's own."""
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = *(\S+)\s*$", output, re.M)
        if not match:
            raise SimulationError(f"the deck printed no {name}")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise SimulationError(f"the deck printed {name} = {match[-1]}") from None
    return found


def settling_run(folder, workers=1):
    """The model fitted at the corner, and its settling run: band search, release, acquisition."""
    timing = read_timing()
    cpu = children_cpu()
    params = fit(folder / "model", n_list=[N], workers=workers)
    figure("model_fit_cpu_min", (children_cpu() - cpu) / 60)

    started = time.process_time()
    model = model_run(params, timing)
    for name, value in model.items():
        figure(name, value)
    figure("model_cpu_min", (time.process_time() - started) / 60)
    return model


def full(folder):
    """Acquisition on transistors from vpre in the band that the model's band search chose."""
    # two simulations at a time: this corner's transistor run is the longest of the sign-off
    model = settling_run(folder, workers=2)
    output = run_deck(folder, deck_text(FULL_DECK, band_bits(model["model_band"])))
    figures = deck_figures(output, FULL_ECHOES) | loop_post.measure(folder)
    for name, value in figures.items():
        figure(name, value)
    figure("cpu_min", (children_cpu() + time.process_time()) / 60)


def two_runs(folder):
    model = settling_run(folder)
    for name, value in transistor_run(folder / "transistors", model).items():
        figure(name, value)
    figure("cpu_min", (children_cpu() + time.process_time()) / 60)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("SIGNOFF_CORNER is not set")
    if corner in FULL_CORNERS:
        print(f"loop {corner}: model_* from the model's settling run (fitted at this corner), the rest "
              f"from the transistor loop's acquisition from vpre in the model's band", flush=True)
        full(folder)
    else:
        print(f"loop {corner}: model_* from the model's settling run (fitted at this corner), "
              f"the rest from the transistor loop started in lock", flush=True)
        two_runs(folder)
