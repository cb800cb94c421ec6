import sys

from benches.jitter.bench import main
from benches.jitter.spice import SimulationError

try:
    sys.exit(main())
except (SimulationError, ValueError, OSError, KeyError) as error:
    print(f"jitter: failed: {error}", file=sys.stderr)
    sys.exit(1)
