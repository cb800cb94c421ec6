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


# parts of the bench, each printing its own figures
PARTS = (reset_test, closed.closed_loop)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    for part in PARTS:
        part(workdir)
    return 0


try:
    sys.exit(main())
except (reset.SimulationError, closed.BenchError, SimulationError, ValueError, OSError) as error:
    print(f"logic: failed: {error}", file=sys.stderr)
    sys.exit(1)
