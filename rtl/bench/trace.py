# ==============================================================================
# trace.py  per-period record of the logic around the plant
# ==============================================================================
import json
from pathlib import Path

import numpy as np

T_REF = 10e-9
CRASH = "crash.txt"       # written into a case folder when the case raised

# ------------------------------------------------------------------------------
# Output vector of bench_top, least significant field first
# ------------------------------------------------------------------------------

OUTPUT_FIELDS = (
    ("en3",       1),
    ("en2",       1),
    ("en1",       1),
    ("div_en",    1),
    ("sel",       1),
    ("osc",       1),
    ("preset",    1),
    ("gear",      1),
    ("inj_en",    1),
    ("en",        1),
    ("cal_fail",  1),
    ("lock",      1),
    ("dl_code",   3),
    ("vrefc",     6),
    ("band",      4),
    ("reg_rdata", 8),
)

OUTPUT_WIDTH = sum(width for _, width in OUTPUT_FIELDS)

CONTROL_FIELDS = ("en", "inj_en", "gear", "preset", "band", "vrefc", "dl_code",
                  "osc", "sel", "div_en", "en1", "en2", "en3")

PLANT_INTS   = ("der1", "der2", "der3", "pol")
PLANT_FLOATS = ("ring_hz", "tau_s", "vc1", "vc2", "vc3", "phase_error_s")

# Columns besides the outputs: rst_n, a register write presented on the port,
# the plant's mode, the count of DIV_Q rises, and a mask of output fields that
# held x or z.
EXTRA_INTS = ("rst_n", "reg_we", "mode", "div_rises", "unknown")

COLUMNS = tuple(name for name, _ in OUTPUT_FIELDS) + EXTRA_INTS + PLANT_INTS + PLANT_FLOATS


class TraceError(Exception):
    pass


def split_outputs(text):
    """Splits the binary string of the output vector into field values and an unknown mask."""
    if len(text) != OUTPUT_WIDTH:
        raise TraceError(f"output vector has {len(text)} bits, expected {OUTPUT_WIDTH}")
    values, unknown = {}, 0
    position = OUTPUT_WIDTH
    for index, (name, width) in enumerate(OUTPUT_FIELDS):
        bits = text[position - width:position]
        position -= width
        if set(bits) <= {"0", "1"}:
            values[name] = int(bits, 2)
        else:
            values[name] = int("".join(bit if bit in "01" else "0" for bit in bits), 2)
            unknown |= 1 << index
    return values, unknown


def unknown_names(mask):
    return [name for index, (name, _) in enumerate(OUTPUT_FIELDS) if mask >> index & 1]


# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------

class Trace:
    """Columns of equal length, one entry a reference period, and named markers."""

    def __init__(self, columns, markers=None):
        missing = [name for name in COLUMNS if name not in columns]
        if missing:
            raise TraceError("trace lacks " + ", ".join(missing))
        lengths = {len(columns[name]) for name in COLUMNS}
        if len(lengths) != 1:
            raise TraceError("trace columns differ in length")
        self.columns = {name: np.asarray(columns[name]) for name in COLUMNS}
        self.markers = dict(markers or {})

    def __len__(self):
        return len(self.columns["lock"])

    def __getitem__(self, name):
        return self.columns[name]

    def marker(self, name):
        if name not in self.markers:
            raise TraceError(f"trace has no marker {name}")
        return self.markers[name]

    def save(self, folder):
        folder = Path(folder)
        np.savez_compressed(folder / "trace.npz", **self.columns)
        (folder / "markers.json").write_text(json.dumps(self.markers, indent=1) + "\n")

    @classmethod
    def load(cls, folder):
        folder = Path(folder)
        try:
            with np.load(folder / "trace.npz") as data:
                columns = {name: data[name] for name in data.files}
            markers = json.loads((folder / "markers.json").read_text())
        except (OSError, ValueError, KeyError) as error:
            raise TraceError(f"cannot read the trace in {folder}: {error}") from error
        return cls(columns, markers)


class Recorder:
    """Collects rows during a run and returns a Trace."""

    def __init__(self):
        self.rows = {name: [] for name in COLUMNS}
        self.markers = {}

    def add(self, row):
        for name in COLUMNS:
            self.rows[name].append(row[name])

    def __len__(self):
        return len(self.rows["lock"])

    def mark(self, name, period=None):
        self.markers[name] = len(self) if period is None else period

    def trace(self):
        return Trace(self.rows, self.markers)
