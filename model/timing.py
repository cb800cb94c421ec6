import re
from dataclasses import dataclass
from pathlib import Path

TIMING_FILE = Path(__file__).resolve().parent.parent / "rtl" / "rr_timing.svh"

LINE = re.compile(r"^localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(\d+)\s*;\s*(//.*)?$")
NAMES = {
    "BIAS_CYCLES": "bias",
    "PRESET_CYCLES": "preset",
    "SETTLE_CYCLES": "settle",
    "WINDOW_CYCLES": "window",
    "TIE_COUNTS": "tie",
    "FINE_CYCLES": "fine",
    "COUNT_FLOOR": "floor",
    "LOCK_WINDOWS": "lock_windows",
    "LOCK_TOLERANCE": "tolerance",
}


@dataclass(frozen=True)
class Timing:
    bias: int
    preset: int
    settle: int
    window: int
    tie: int
    fine: int
    floor: int
    lock_windows: int
    tolerance: int


def read_timing(path=TIMING_FILE):
    values = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read: {raw!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in NAMES:
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} declared twice")
        values[name] = value
    missing = sorted(set(NAMES) - set(values))
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    timing = Timing(**{NAMES[name]: value for name, value in values.items()})
    if (timing.window < 1 or timing.lock_windows < 1 or timing.floor >= timing.window
            or timing.fine <= timing.window or timing.tie < 0):
        raise ValueError(f"{path}: inconsistent values {timing}")
    return timing
