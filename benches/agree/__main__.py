import os
import sys
from pathlib import Path

from benches.agree.bench import run
from model.bench import fitted


def main(argv):
    if argv:
        sys.exit(f"agree: unknown arguments {argv}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/agree"))
    params, timing, _ = fitted(folder)
    run(folder, params, timing)


if __name__ == "__main__":
    main(sys.argv[1:])
