import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.spice import SimulationError, vco_net

DECKS = Path(__file__).resolve().parent
INNER = re.compile(r"\bxvco\.(x(?:ring|bias)\.\w+)", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?i)(^|\s)(error|aborted|singular|timestep too small|without convergence)")


class Run:
    """One ngspice run of a committed deck in its own folder under the bench's run folder."""

    def __init__(self, workdir, name, deck, params, lines=(), control=None):
        self.folder = Path(workdir) / name
        self.deck = deck
        self.params = params
        self.lines = list(lines)
        self.control = control

    def write(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        root = Path.cwd()
        setup = [
            "* parameters and sources of this run",
            f".include {header}",
            f".include {netlist}",
            f".include {root / 'analog' / 'window.spice'}",
            ".csparam vdd_c={vdd}",
        ]
        for key, value in self.params.items():
            setup.append(f".param {key}={value:.12g}")
            setup.append(f".csparam {key}_c={{{key}}}")
        setup += self.lines
        (self.folder / "setup.spice").write_text(inner_nets("\n".join(setup), netlist) + "\n")
        control = self.control if self.control is not None else [".control", ".endc"]
        (self.folder / "control.spice").write_text("\n".join(control) + "\n")
        (self.folder / "deck.sp").write_text(inner_nets((DECKS / self.deck).read_text(), netlist))

    def run(self):
        self.write()
        log = self.folder / "run.log"
        with open(log, "w") as handle:
            code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=self.folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if code != 0:
            raise SimulationError(f"{self.folder.name}: ngspice exited with {code} (see {log})")
        check_log(text, self.folder.name)
        self.figures = figures(text)
        return self

    def table(self, name, columns):
        return read_table(self.folder / name, columns)


def inner_nets(text, netlist):
    """Nets inside the vco instance xvco, written as in the schematic (xvco.xring.n2p), renamed as the netlist has them."""
    return INNER.sub(lambda match: "xvco." + vco_net(match.group(1), netlist), text)


def check_log(text, name):
    """An ngspice error fails the run; warnings that the operating point recovers from do not."""
    for line in text.splitlines():
        if line.startswith(("Warning:", "Note:", "OSDI(debug)")):
            continue
        if FAILURE.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def read_table(path, columns):
    """A wrdata file with vector names in its first line; every value must be finite."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {columns} expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return data


def run_all(runs, cores=2):
    with ThreadPoolExecutor(max_workers=cores) as pool:
        return list(pool.map(lambda run: run.run(), runs))


def need(run, *names):
    missing = [name for name in names if name not in run.figures]
    if missing:
        raise SimulationError(f"{run.folder.name}: no value for {', '.join(missing)}")
    values = [run.figures[name] for name in names]
    if not all(np.isfinite(values)):
        raise SimulationError(f"{run.folder.name}: {names} not finite")
    return values if len(values) > 1 else values[0]
