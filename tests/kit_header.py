"""A header of the kit's models at one process and temperature, laid out as signoff writes it."""

import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd"


def write(folder, process="tt", temp=85):
    """Write header.spice for the process at temp into folder and return its path."""
    continuous = COMBINED / "continuous"
    lines = [f"* {process} temp={temp}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_nom.spice", f".include {continuous}/parameters_cap_nom.spice"]
    lines += [f".include {continuous}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical__lin.spice",
              f".temp {temp}", ""]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines))
    return path
