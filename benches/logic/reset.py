import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"

FIGURE = re.compile(r"^reset_unknown_outputs = (\d+)$", re.M)
FAILURE = re.compile(r"(?im)^(error|fatal|vvp error|.*: error:)")


class SimulationError(Exception):
    pass


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise SimulationError(f"no SystemVerilog in {RTL}")
    return found


def simulate(design, testbench, workdir):
    """Compile with iverilog and run with vvp in workdir; the run's output."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", str(RTL), "-o", str(image), *map(str, design), str(testbench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode or not image.exists():
        raise SimulationError(f"iverilog failed:\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    text = ran.stdout + ran.stderr
    (workdir / "reset.log").write_text(text)
    if ran.returncode:
        raise SimulationError(f"vvp exited with {ran.returncode}:\n{text.strip()}")
    return text


def unknown_outputs(log):
    """The testbench's count of output bits that were x or z."""
    failure = FAILURE.search(log)
    if failure:
        raise SimulationError(f"simulation reported: {failure.group(0)}")
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise SimulationError(f"expected one reset_unknown_outputs line, found {len(found)}")
    return int(found[0])
