# Stage well junctions against the drawn wells
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rect_stage.tcl"
PARENT = ROOT / "top" / "rectifier.spice"

# well printed by the layout script, and the diode of stage_wells that models its junction
WELLS = {"isolated p-well": "XDPW", "deep n-well": "XDSUB"}
WELL_LINE = re.compile(r"^rect_stage: (isolated p-well|deep n-well) [\d.]+ x [\d.]+ um, "
                       r"area ([\d.]+) um2, perimeter ([\d.]+) um$", re.M)


def drawn_wells(log):
    """Area and perimeter of each well, as the layout script prints them."""
    wells = {name: (float(area), float(perimeter)) for name, area, perimeter in WELL_LINE.findall(log)}
    missing = [name for name in WELLS if name not in wells]
    if missing:
        raise ValueError("the layout log has no area line for the " + " and the ".join(missing))
    return wells


def junction_diodes(netlist):
    """Area and perimeter of each junction diode in the stage_wells subcircuit."""
    body = re.search(r"^\.subckt stage_wells\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if body is None:
        raise ValueError("the netlist has no stage_wells subcircuit")
    diodes = {}
    for name in WELLS.values():
        line = re.search(rf"^{name}\s.*\barea=([\d.]+)\s+perim=([\d.]+)", body.group(1), re.M | re.I)
        if line is None:
            raise ValueError(f"stage_wells has no {name} with an area and a perimeter")
        diodes[name] = (float(line.group(1)), float(line.group(2)))
    return diodes


def draw_stage(folder):
    """Run the stage's Magic script in a folder of its own and return its log."""
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("Magic is not installed, so the drawn well areas cannot be read")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so Magic has no sky130A technology")
    rcfile = Path(kit) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    print(f"drawing the stage in {folder}")
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


LOG = """rect_stage: routing
rect_stage: isolated p-well 10.74 x 7.93 um, area 85.22 um2, perimeter 37.35 um
rect_stage: deep n-well 12.80 x 14.06 um, area 180.03 um2, perimeter 53.73 um
"""

NETLIST = """.subckt stage_wells VLO VHI VSS
XDPW VLO VHI sky130_fd_pr__model__parasitic__diode_pw2dn area=85.22 perim=37.35
XDSUB VSS VHI sky130_fd_pr__model__parasitic__diode_ps2dn area=180.03 perim=53.73
.ends stage_wells
"""


# parsing
def test_reads_both_wells_from_the_log():
    assert drawn_wells(LOG) == {"isolated p-well": (85.22, 37.35), "deep n-well": (180.03, 53.73)}


def test_log_without_an_area_line_fails():
    with pytest.raises(ValueError, match="deep n-well"):
        drawn_wells(LOG.splitlines()[1])
    with pytest.raises(ValueError):
        drawn_wells("")


def test_garbled_area_line_fails():
    with pytest.raises(ValueError):
        drawn_wells(LOG.replace("area 180.03 um2", "area um2"))


def test_reads_both_diodes_from_the_netlist():
    assert junction_diodes(NETLIST) == {"XDPW": (85.22, 37.35), "XDSUB": (180.03, 53.73)}


def test_netlist_without_a_diode_fails():
    with pytest.raises(ValueError, match="XDSUB"):
        junction_diodes(NETLIST.replace("XDSUB", "* XDSUB"))
    with pytest.raises(ValueError, match="stage_wells"):
        junction_diodes(NETLIST.replace("stage_wells", "wells"))


# the parent against the layout script
def test_parent_holds_the_drawn_well_areas(tmp_path):
    wells = drawn_wells(draw_stage(tmp_path))
    diodes = junction_diodes(PARENT.read_text())
    for well, name in WELLS.items():
        print(f"{well}: drawn {wells[well]}, {name} in the parent {diodes[name]}")
        assert diodes[name] == pytest.approx(wells[well], abs=0.005)
