#!/usr/bin/env python3
"""Kit standard-cell netlist with drain and source junctions, by the leaves' own rule."""

import os
import re
import sys

# The kit gives each transistor W and L only, so ngspice would see no junction
# capacitance. We add a single-finger diffusion 0.29 um long on each side.
DIFFUSION_UM = 0.29
DEVICE = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S*fet\S*)\s+w=(\S+)\s+l=(\S+)\s*$")


def microns(value):
    if not value.endswith("u"):
        raise ValueError(f"width {value!r} is not in the kit's u notation")
    return float(value[:-1]) * 1e-6


def with_areas(line):
    match = DEVICE.match(line)
    if not match:
        return line
    head, width, length = match.groups()
    w = microns(width)
    area = w * DIFFUSION_UM
    perimeter = 2 * (w + DIFFUSION_UM)
    return (f"{head} w={width} l={length} ad={area:.6g} as={area:.6g} "
            f"pd={perimeter:.6g} ps={perimeter:.6g}")


def split_cells(lines):
    """{cell name: its .subckt to .ends lines}."""
    cells = {}
    name = None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = []
        if name:
            cells[name].append(line)
        if fields and fields[0].lower() == ".ends":
            name = None
    return cells


def main(source, target, folder):
    lines = open(source).read().splitlines()
    out = [f"* {source} with junction areas added by tools/stdcell_areas.py"]
    changed = 0
    for line in lines:
        new = with_areas(line)
        changed += new != line
        out.append(new)
    if changed < 8000:
        sys.exit(f"stdcell_areas: only {changed} transistors found in {source}")
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")

    # one file a cell, for the cell entries of the sign-off configuration
    os.makedirs(folder, exist_ok=True)
    for name, body in split_cells(out).items():
        with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
            handle.write(f"* {name} from {source} with junction areas, by tools/stdcell_areas.py\n")
            handle.write("\n".join(body) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: stdcell_areas.py KIT_NETLIST OUTPUT CELL_FOLDER")
    main(*sys.argv[1:])
