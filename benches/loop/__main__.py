import sys

from benches.loop.bench import Void, main
from benches.loop_post import Unmeasurable
from model.spice import SimulationError

try:
    sys.exit(main())
except Void as reason:
    print(f"loop: void run: {reason}", file=sys.stderr)
    sys.exit(1)
except (SimulationError, Unmeasurable, ValueError, OSError, KeyError) as error:
    print(f"loop: failed: {error}", file=sys.stderr)
    sys.exit(1)
