import os
import sys
from pathlib import Path

from benches.logic import closed, reset
from model.spice import SimulationError


def reset_test(workdir):
    log = reset.simulate(reset.sources(), reset.TESTBENCH, workdir / "reset")
    for line in log.splitlines():
        if line.startswith("unknown output:"):
            print(line, file=sys.stderr)
    print(f"reset_unknown_outputs = {reset.unknown_outputs(log)}", flush=True)


# parts of the bench, each printing its own figures; the closed loop needs signoff's environment
PARTS = {"reset": reset_test, "closed": closed.closed_loop}


def main(names):
    unknown = [name for name in names if name not in PARTS]
    if unknown:
        raise ValueError(f"unknown part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    for name in names or PARTS:
        PARTS[name](workdir)
    return 0


try:
    sys.exit(main(sys.argv[1:]))
except (reset.SimulationError, closed.BenchError, SimulationError, ValueError, OSError) as error:
    print(f"logic: failed: {error}", file=sys.stderr)
    sys.exit(1)
