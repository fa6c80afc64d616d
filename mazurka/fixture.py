# ==============================================================================
# fixture.py  bench decks built from the top-level connections
# ==============================================================================
import os
import re
from pathlib import Path

from .spice import ROOT, SimulationError

TOP = ROOT / "circuits" / "ilcm.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOAD_CELL = "sky130_fd_sc_hd__clkbuf_16"

# Source impedance and edges of the reference generator
REF_OHMS = 50
REF_EDGE = 100e-12
REF_PAD = "150f"


def top_elements():
    """{instance: line} of the top level, with its own node names."""
    text = TOP.read_text().replace("\n+", " ")
    body = re.search(r"(?ms)^\.subckt ilcm .*?$(.*?)^\.ends", text)
    if not body:
        raise SimulationError(f"{TOP} holds no ilcm subcircuit")
    found = {}
    for line in body[1].splitlines():
        line = re.sub(r"\s+\$.*", "", line).strip()
        if line and line[0] in "XxCc":
            found[line.split()[0].upper()] = line
    return found


def top_ports():
    text = TOP.read_text().replace("\n+", " ")
    match = re.search(r"(?m)^\.subckt ilcm (.*)$", text)
    return match[1].split()


def flat(instances):
    """Instance lines of the named top-level blocks, for a deck without the top."""
    elements = top_elements()
    missing = [name for name in instances if name not in elements]
    if missing:
        raise SimulationError("the top level has no " + ", ".join(missing))
    lines = [elements[name] for name in instances]
    nodes = {node for line in lines for node in line.split()[1:-1]}
    lines += [line for name, line in elements.items() if name.startswith("C") and line.split()[1] in nodes]
    return "\n".join(lines)


def load_cell(folder):
    """The kit's clkbuf_16, copied into the run folder, as the next stage."""
    return kit_cells(folder, [LOAD_CELL])


def kit_cells(folder, names):
    """Standard cells of the kit, copied into the run folder and included."""
    if not KIT_CELLS.is_file():
        raise SimulationError(f"{KIT_CELLS} is missing")
    text = KIT_CELLS.read_text()
    lines = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise SimulationError(f"{KIT_CELLS} has no {name}")
        path = Path(folder) / f"{name}.spice"
        path.write_text(match[0] + "\n")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def next_stage(node, supply="vddload"):
    """The customer's clock buffer on node, 150 fF of route, 500 fF beyond it."""
    return "\n".join([
        f"XLOAD {node} 0 0 {supply} {supply} loadout {LOAD_CELL}",
        f"CROUTE {node} 0 150f",
        "CLOADOUT loadout 0 500f",
        f"VLOAD {supply} 0 {{vdd}}",
    ])


def reference(node, edges, stop):
    """A CMOS reference through its source impedance, rising at each of edges."""
    points = ["0 0"]
    half = 5e-9
    for edge in edges:
        if edge + half + REF_EDGE > stop:
            break
        points += [f"{edge - REF_EDGE / 2:.6e} 0", f"{edge + REF_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + half - REF_EDGE / 2:.6e} {{vdd}}", f"{edge + half + REF_EDGE / 2:.6e} 0"]
    return "\n".join([
        f"VREFGEN refgen 0 PWL({' '.join(points)})",
        f"RREFGEN refgen {node} {REF_OHMS}",
        f"CREFPAD {node} 0 {REF_PAD}",
    ])


def levels(assignments):
    """DC sources for static logic inputs, 1 meaning vdd."""
    lines = []
    for node, state in assignments.items():
        level = "{vdd}" if state == 1 else "0" if state == 0 else str(state)
        lines.append(f"V{node.upper()} {node} 0 {level}")
    return "\n".join(lines)


def code_bits(prefix, code, width):
    if not 0 <= code < 2 ** width:
        raise SimulationError(f"code {code} does not fit {width} bits")
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)}
