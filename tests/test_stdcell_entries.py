import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NAME = re.compile(r"sky130_fd_sc_hd__[a-z0-9_]*[a-z0-9]")
SOURCES = ["build/netlist/*.spice", "spice/*.spice", "benches/*.sp", "benches/**/*.sp",
           "benches/*.py", "ancor/*.py"]


def used_cells():
    names = set()
    for pattern in SOURCES:
        for path in ROOT.glob(pattern):
            names.update(NAME.findall(path.read_text()))
    return names


def test_every_standard_cell_has_its_junction_area_netlist():
    # signoff supplies the kit's own netlist, with no junction areas, for a cell it has no entry for
    config = tomllib.loads((ROOT / "signoff/ancor.toml").read_text())
    entries = {cell["name"]: cell.get("schematic") for cell in config.get("cell", [])}
    used = used_cells()
    assert used, "no standard cell found in the sources"
    missing = sorted(used - set(entries))
    assert not missing, f"no [[cell]] entry for {missing}"
    for name in used:
        assert entries[name] == "build/stdcells/{cell}.spice", name
        assert (ROOT / "build/stdcells" / f"{name}.spice").is_file(), name
