# ==============================================================================
# shared.py  block measurements of a corner, made once for the model and loop benches
# ==============================================================================
# The model bench measures every block in all three modes; the loop bench needs
# the 700 MHz share of the same measurements. Sign-off starts both benches of a
# corner together, so both ask this store: the first to take the corner's lock
# measures, the other waits and reads the same file. The key is the content of
# the corner header, the cell netlist without its comments, the top level, the
# kit cells, the project's Python sources and the corner's settings, with the
# project's root, so a changed project input is measured again and a copy of
# the project (a planted fault's) never reads the original's store. The kit's
# model files and ngspice itself are not in the key; make signoff empties the
# store, so every sign-off run measures afresh. A measurement that raised is
# recorded with its error; the bench that waited fails with it and removes the
# record, so a later run measures again.
import fcntl
import hashlib
import json
import os
from pathlib import Path

from .spice import ROOT, SimulationError

STORE = ROOT / "build" / "blocks"
SOURCES = ("mazurka", "model")
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def _netlist_text(path):
    """The netlist without its comment lines, which name the bench it was written for."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*"))


def key(setting, kit_cells, environ=os.environ, root=ROOT):
    """Hex digest of the project's inputs of the corner's block measurements (not the kit's model files)."""
    digest = hashlib.sha256()

    def add(label, text):
        digest.update(f"{label}\0{len(text)}\0".encode())
        digest.update(text.encode())

    add("root", str(Path(root).resolve()))
    add("header", Path(setting.header).read_text())
    add("netlist", _netlist_text(setting.netlist))
    add("top", Path(setting.top).read_text())
    add("kit", Path(kit_cells).read_text() if Path(kit_cells).is_file() else "missing")
    for folder in SOURCES:
        for path in sorted((Path(root) / folder).glob("*.py")):
            add(f"{folder}/{path.name}", path.read_text())
    for name in SETTINGS:
        add(name, environ.get(name, ""))
    return digest.hexdigest()


def measurements(setting, measure, kit_cells, store=STORE, environ=os.environ):
    """(data, made_here): the corner's measurements, made by measure() here
    unless another bench has made them or is making them."""
    name = key(setting, kit_cells, environ)[:24]
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    result = store / f"{name}.json"
    with (store / f"{name}.lock").open("w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            record = _read(result)
            if "error" in record:
                result.unlink()
                raise SimulationError(f"the block measurements failed in the bench that made them "
                                      f"({record.get('folder', 'unknown folder')}): {record['error']}")
            return record["data"], False
        try:
            data = measure()
        except Exception as error:
            _write(result, {"folder": str(setting.folder), "error": str(error)})
            raise
        _write(result, {"folder": str(setting.folder), "data": data})
        # Both benches read the file's form, so neither sees tuples or keys the other lacks
        return _read(result)["data"], True


def _write(path, record):
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(record))
    partial.replace(path)


def _read(path):
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path} cannot be read: {error}") from None
    if not isinstance(record, dict) or not ("data" in record or "error" in record):
        raise SimulationError(f"{path} holds neither measurements nor an error")
    return record
