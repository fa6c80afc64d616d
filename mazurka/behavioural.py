# ==============================================================================
# behavioural.py  closed loop on the behavioural blocks
# ==============================================================================
"""Runs the loop bench with behavioural/ in place of circuits/.

The behavioural blocks serve bring-up and the settling run of the two-run
method. They are never part of a signed-off netlist. Optional arguments name
blocks to take from circuits/ instead, for swapping one block at a time.
"""

import argparse
import os
import sys
from pathlib import Path

from . import loop
from .spice import ROOT

CORNERS = {"tt": (1.80, 27), "ss": (1.71, 125), "ff": (1.89, -40)}
BLOCKS = ["bias", "refbuf", "pulsegen", "ring", "bandbank", "vrefdac", "ldo", "lvlshift",
          "vcdl", "bbpd", "edgesel", "dff", "accpulse", "acc", "div16", "outbuf"]


def prepare(folder, corner, transistors):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f".lib {kit} {corner}\n.temp {temp}\n.param vdd={vdd}\n")
    parts = [(ROOT / "behavioural" / "logic.spice").read_text()]
    for block in BLOCKS:
        source = ROOT / ("circuits" if block in transistors else "behavioural") / f"{block}.spice"
        parts.append(source.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    init = folder / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd), "SPICE_USERINIT_DIR": str(folder)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", default="build/behavioural")
    parser.add_argument("--step", type=float, default=loop.PHASE_STEP, help="reference phase step, seconds")
    parser.add_argument("transistors", nargs="*", help="blocks taken from circuits/ ('all' for every block)")
    arguments = parser.parse_args()
    transistors = BLOCKS if arguments.transistors == ["all"] else arguments.transistors
    unknown = sorted(set(transistors) - set(BLOCKS))
    if unknown:
        parser.error("no such block: " + ", ".join(unknown))
    os.environ.update(prepare(arguments.folder, arguments.corner, transistors))
    return loop.main(arguments.step)


if __name__ == "__main__":
    sys.exit(main())
