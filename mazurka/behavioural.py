# ==============================================================================
# behavioural.py  closed loop on the behavioural blocks
# ==============================================================================
"""Runs the loop bench with behavioural/ in place of circuits/.

The behavioural blocks serve bring-up and are never part of a signed-off
netlist. Optional arguments name blocks to take from circuits/ instead, for
swapping one block at a time ('all' runs every block on transistors, with the
sign-off corner's header).
"""

import argparse
import os
import sys
from pathlib import Path

from . import transistor
from .spice import ROOT

# process, passives, supply, temperature of the sign-off corners
CORNERS = {
    "tt": ("tt", "nom",  1.80,  27),
    "ss": ("ss", "high", 1.71, 125),
    "ff": ("ff", "low",  1.89, -40),
}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
BLOCKS = ["bias", "refbuf", "pulsegen", "ring", "bandbank", "vrefdac", "ldo", "lvlshift",
          "vcdl", "bbpd", "edgesel", "dff", "accpulse", "acc", "div16", "outbuf", "polsense"]


def corner_header(corner):
    """The kit's corner with its resistors and capacitors, as the sign-off tool writes it.

    The kit's .lib sections hold typical passives only, so ss and ff would run
    with the wrong MIM capacitance.
    """
    process, passives, vdd, temp = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = f"res_{RESCAP[passives]}__cap_{RESCAP[passives]}"
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
                f"continuous/parameters_cap_{passives}.spice"]
    includes += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {kit / name}" for name in includes]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def prepare(folder, corner, transistors):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    parts = [(ROOT / "behavioural" / "logic.spice").read_text()]
    for block in BLOCKS:
        source = ROOT / ("circuits" if block in transistors else "behavioural") / f"{block}.spice"
        parts.append(source.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    init = folder / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(CORNERS[corner][2]), "SIGNOFF_TEMP": str(CORNERS[corner][3]),
            "SPICE_USERINIT_DIR": str(folder)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", default="build/behavioural")
    parser.add_argument("--step", type=float, default=transistor.PHASE_STEP, help="reference phase step, seconds")
    parser.add_argument("transistors", nargs="*", help="blocks taken from circuits/ ('all' for every block)")
    arguments = parser.parse_args()
    transistors = BLOCKS if arguments.transistors == ["all"] else arguments.transistors
    unknown = sorted(set(transistors) - set(BLOCKS))
    if unknown:
        parser.error("no such block: " + ", ".join(unknown))
    os.environ.update(prepare(arguments.folder, arguments.corner, transistors))
    return transistor.main([f"--step={arguments.step}"])


if __name__ == "__main__":
    sys.exit(main())
