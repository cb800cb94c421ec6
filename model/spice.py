import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"\berror\b|timestep too small|aborted|simulation interrupted|no such vector", re.I)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set wr_singlescale", "set numdgt=12"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(title, body):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def vco_flat(netlist=None):
    """True when the netlist holds the vco as one flat subcircuit, as the extraction writes it."""
    path = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("SIGNOFF_NETLIST must name the corner's cells")
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "vco"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return False
        elif inside and words[:1] and words[0][0] == "x" and words[-1] in ("ring", "bias"):
            return False
        elif inside and any(word.startswith(("xring_", "xbias_")) for word in words[1:]):
            return True
    raise SimulationError(f"no vco subcircuit in {path}")


def vco_net(inner, netlist=None):
    """The name of a net inside the vco (xring.n2p) as the netlist has it: xring_n2p once it is flat."""
    return inner.replace(".", "_") if vco_flat(netlist) else inner


class Session:
    """One ngspice process in pipe mode: the deck is loaded once and commands are sent one batch at a time."""

    live = set()

    def __init__(self, folder, name, title, body):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text(title, body))
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        Session.live.add(self)
        self.command("echo loaded")

    def command(self, *lines):
        self.count += 1
        mark = f"@@done{self.count}"
        for line in lines + (f"echo {mark}",):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(out))
                raise SimulationError(f"ngspice stopped in {self.folder}: {''.join(out[-5:])}")
            if line.strip().endswith(mark) and not line.strip().endswith("echo " + mark):
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        bad = [line for line in out if FAILURE.search(line)]
        if bad:
            raise SimulationError(f"ngspice in {self.folder}: {bad[0].strip()}")
        return text

    def values(self, *lines):
        """Run commands that echo 'name = number' lines and return them as a dict."""
        found = {}
        for line in self.command(*lines).splitlines():
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
        return found

    def table(self, file_name, *lines, rows=2):
        path = self.folder / file_name
        if path.exists():
            path.unlink()
        self.command(*lines)
        return read_table(path, rows)

    def close(self):
        Session.live.discard(self)
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            pass
        self.process.wait(timeout=60)
        self.log.close()

    @classmethod
    def stop_all(cls):
        for session in list(cls.live):
            session.process.kill()


def read_table(path, rows=2):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise SimulationError(f"garbled simulation output {path}: {problem}") from None
    if data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise SimulationError(f"garbled simulation output {path}")
    return data


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def crossings(t, y, level=0.0, rising=True):
    """Times where y crosses level (linear interpolation), rising or falling."""
    a, b = y[:-1] - level, y[1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    i = np.nonzero(hit)[0]
    return t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i])
