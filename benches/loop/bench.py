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
from model.spice import SimulationError, children_cpu, write_spiceinit
from model.timing import read_timing

ROOT = Path(__file__).resolve().parents[2]
FULL_DECK = ROOT / "benches" / "loop.sp"
PRESET_DECK = Path(__file__).resolve().parent / "preset.sp"

N = 15
# the full acquisition runs at tt (lock_typical); the other corners take the two runs
FULL_CORNERS = ("tt",)
FULL_ECHOES = ("band", "band_fout_mhz", "steps_final", "steps_total")
PRESET_ECHOES = ("probe_fdiv_ns", "probe_ref_path_ps", "steps_final", "steps_total")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_nand2b_1", "sg13g2_nor2_2",
             "sg13g2_lgcp_1", "sg13g2_buf_16")

# model run
MODEL_RUN = 6e-6          # after release
SETTLE_BAND = loop_post.SETTLE_BAND
LOCK_CYCLES = 20          # cycles averaged for the lock state

# transistor run: fdiv ahead of ref by PHASE_ERROR at the first comparison
PHASE_ERROR = 250e-12


FAILURE = re.compile(r"(?i)(^|\s)(error|aborted|singular|timestep too small|without convergence)")


class Void(Exception):
    pass


def figure(name, value):
    print(loop_post.line(name, value), flush=True)


# decks

def deck_text(path, params=None):
    """The corner's header and cells, the kit cells, the run's parameters, then the committed deck."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    title, body = Path(path).read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}", kit_cells(KIT_CELLS)]
    lines += [f".param {name}={value:.12g}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))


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


def transistor_run(folder, model):
    bits = {f"band{k}_c": (model["model_band"] >> k) & 1 for k in range(3)}
    params = bits | {"vlock": model["model_vlock_v"], "vc1": model["model_vc1_v"], "terror": PHASE_ERROR}
    output = run_deck(folder, deck_text(PRESET_DECK, params))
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


def full(folder):
    output = run_deck(folder, deck_text(FULL_DECK))
    figures = deck_figures(output, FULL_ECHOES) | loop_post.measure(folder)
    for name, value in figures.items():
        figure(name, value)


def two_runs(folder):
    timing = read_timing()
    cpu = children_cpu()
    params = fit(folder / "model", n_list=[N], workers=1)
    figure("model_fit_cpu_min", (children_cpu() - cpu) / 60)

    started = time.process_time()
    model = model_run(params, timing)
    for name, value in model.items():
        figure(name, value)
    figure("model_cpu_min", (time.process_time() - started) / 60)

    for name, value in transistor_run(folder / "transistors", model).items():
        figure(name, value)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("SIGNOFF_CORNER is not set")
    if corner in FULL_CORNERS:
        full(folder)
    else:
        print(f"loop {corner}: model_* from the model's settling run (fitted at this corner), "
              f"the rest from the transistor loop started in lock", flush=True)
        two_runs(folder)
