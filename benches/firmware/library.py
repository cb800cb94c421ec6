import ctypes
from pathlib import Path

OP_NONE, OP_READ, OP_WRITE = 0, 1, 2
STATES = ("off", "power_up", "table", "hop", "locked", "relock", "recover", "fault")
CAUSES = ("none", "lol", "cal_err", "ref_lost", "timeout", "garbled", "table")
RATIOS = 8


class Access(ctypes.Structure):
    _fields_ = [("op", ctypes.c_uint32), ("addr", ctypes.c_uint32), ("data", ctypes.c_uint32)]


class Report(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in (
        "state", "ratio", "target", "band", "status", "near_edge", "table_built", "confirmations", "recoveries",
        "faults", "fault_cause", "garbled")] + [
        ("flags_seen", ctypes.c_uint32 * len(CAUSES)),
        ("branches", ctypes.c_uint32 * len(CAUSES)),
        ("table", ctypes.c_uint32 * RATIOS)]

    @property
    def state_name(self):
        return STATES[self.state]

    def branch(self, cause):
        return self.branches[CAUSES.index(cause)]

    def seen(self, cause):
        return self.flags_seen[CAUSES.index(cause)]


class Firmware:
    """The library through ctypes, one context for each instance."""

    def __init__(self, path, reads_per_us):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no firmware library {path}")
        lib = ctypes.CDLL(str(path.resolve()))
        lib.rr_fw_size.restype = ctypes.c_size_t
        lib.rr_report_size.restype = ctypes.c_size_t
        if lib.rr_report_size() != ctypes.sizeof(Report):
            raise ValueError(f"{path}: struct rr_report has {lib.rr_report_size()} bytes, the binding "
                             f"{ctypes.sizeof(Report)}")
        lib.rr_step.restype = ctypes.c_uint32
        lib.rr_step.argtypes = [ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(Access)]
        for name in ("rr_start", "rr_set_ratio"):
            getattr(lib, name).restype = ctypes.c_int
            getattr(lib, name).argtypes = [ctypes.c_void_p, ctypes.c_uint32]
        lib.rr_init.argtypes = [ctypes.c_void_p, ctypes.c_uint32]
        lib.rr_get_report.argtypes = [ctypes.c_void_p, ctypes.POINTER(Report)]
        self.lib = lib
        self.context = ctypes.create_string_buffer(lib.rr_fw_size())
        self.access = Access()
        lib.rr_init(self.context, reads_per_us)

    def step(self, last_read=0):
        op = self.lib.rr_step(self.context, last_read & 0xFFFFFFFF, ctypes.byref(self.access))
        if op != self.access.op or op not in (OP_NONE, OP_READ, OP_WRITE):
            raise ValueError(f"rr_step returned {op} with an access of kind {self.access.op}")
        return op, self.access.addr, self.access.data

    def start(self, n):
        return self.lib.rr_start(self.context, n)

    def set_ratio(self, n):
        return self.lib.rr_set_ratio(self.context, n)

    def build_table(self):
        self.lib.rr_build_table(self.context)

    def stop(self):
        self.lib.rr_stop(self.context)

    def report(self):
        found = Report()
        self.lib.rr_get_report(self.context, ctypes.byref(found))
        return found
