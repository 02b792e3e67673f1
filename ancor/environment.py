"""The corner, netlist and run folder that signoff hands to a command bench."""

import os
from pathlib import Path

from ancor import lane

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = ROOT / "build" / "corners" / "stdcells.spice"
REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def from_signoff(leaves=lane.LEAVES, parents=lane.PARENTS, environ=None):
    """A lane.Setup for this corner; raises LaneError when signoff's variables or files are missing.

    The netlist must define every cell in leaves, and it and the parents may hold only kit
    devices, standard cells, project cells and wire loads.
    """
    environ = os.environ if environ is None else environ
    missing = [name for name in REQUIRED if not environ.get(name)]
    if missing:
        raise lane.LaneError("not run by signoff: " + ", ".join(missing) + " unset")
    header = Path(environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise lane.LaneError(f"model header {header} is missing")
    lane.check_sources(environ["SIGNOFF_NETLIST"], STDCELLS, leaves=leaves, parents=parents)
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise lane.LaneError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return lane.Setup(header=header, netlist=Path(environ["SIGNOFF_NETLIST"]),
                      stdcells=STDCELLS, folder=folder, vdd=vdd)
