"""Abutment of our cells flipped about X, which the sign-off abutment check never does.

arh_nand4_1 is not symmetric about the VDD rail (its field-gap island is contacted at other
jumpers in the upper half), so its flipped placements get their own case in the kit's DRC.
"""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from arh import cells
from arh import template as T

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1"]


def kit_gds():
    return T.kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def drc_script():
    return T.tech_dir() / "drc" / "run_drc.py"


def violations(lyrdb):
    """Rule name to count, from a KLayout report database; an unreadable report raises."""
    root = ElementTree.parse(lyrdb).getroot()
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError(f"{lyrdb}: not a KLayout report database")
    counts = {}
    for item in root.find("items").iter("item"):
        category = item.findtext("category")
        if not category:
            raise ValueError(f"{lyrdb}: item without a category")
        name = category.strip("'")
        counts[name] = counts.get(name, 0) + 1
    return counts


def run_drc(gds, top, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(drc_script()), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", "--no_density", "--mp=1"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=900)
    (run_dir / "run.log").write_text(result.stdout + result.stderr)
    reports = list(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise RuntimeError(f"kit DRC wrote {len(reports)} full reports (exit {result.returncode}); see {run_dir}/run.log")
    return violations(reports[0])


def load(layout, path):
    """Read a GDS into layout and return its cells by name."""
    layout.read(str(path))
    return {cell.name: cell for cell in layout.each_cell()}


def place(top, cell, trans):
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def kit_stack(top, cell, x):
    """A kit cell two rows high, the upper one mirrored, from x; returns its width."""
    width = cell.bbox_per_layer(cell.layout().layer(*T.LAYER["prBoundary.boundary"])).width()
    place(top, cell, db.Trans(x, 0))
    place(top, cell, db.Trans(db.Trans.M0, x, T.CELL_HEIGHT))
    return width


def arh_cell(top, cell, x, y, flipped, mirrored=False):
    """An arh cell with its lower edge at y, flipped about X and/or mirrored about Y; returns its width."""
    width = cell.bbox_per_layer(cell.layout().layer(*T.LAYER["prBoundary.boundary"])).width()
    if flipped and mirrored:
        trans = db.Trans(db.Trans.R180, x + width, y + T.CELL_HEIGHT)
    elif flipped:
        trans = db.Trans(db.Trans.M0, x, y + T.CELL_HEIGHT)
    elif mirrored:
        trans = db.Trans(db.Trans.M90, x + width, y)
    else:
        trans = db.Trans(x, y)
    place(top, cell, trans)
    return width


def build_case(path, names, shift=0):
    """Every arh cell flipped about X between kit stacks, and in a second row over the first,
    flipped and upright, beside each other. `shift` pushes the first flipped cell into its left
    neighbour, for the case that must fail."""
    layout = db.Layout()
    layout.dbu = 0.001
    kit = load(layout, kit_gds())
    ours = {}
    for name in names:
        ours.update(load(layout, ROOT / "build" / "gds" / f"{name}.gds"))
    top = layout.create_cell("abut_flipped")

    x = 0
    for index, name in enumerate(names):
        for kit_name in KIT_CELLS:
            x += kit_stack(top, kit[kit_name], x)
            offset = -shift if index == 0 and kit_name == KIT_CELLS[0] else 0
            x += arh_cell(top, ours[name], x + offset, 0, flipped=True)
            x += kit_stack(top, kit[kit_name], x)
            x += arh_cell(top, ours[name], x, 0, flipped=True, mirrored=True)
    x += kit_stack(top, kit[KIT_CELLS[0]], x)

    # second row on the first: flipped cells beside every arh cell in every orientation
    x = 0
    for name in names:
        for other in names:
            for flipped in (True, False):
                for mirrored in (False, True):
                    x += arh_cell(top, ours[name], x, T.CELL_HEIGHT, flipped=True)
                    x += arh_cell(top, ours[other], x, T.CELL_HEIGHT, flipped=flipped, mirrored=mirrored)
    layout.write(str(path))
    return top.name


@pytest.fixture(scope="module")
def clean_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("abut_flipped")
    gds = folder / "abut_flipped.gds"
    top = build_case(gds, cells.NAMES)
    return run_drc(gds, top, folder / "drc")


def test_flipped_cells_abut_clean(clean_case):
    assert clean_case == {}


def test_overlapping_neighbour_fails(tmp_path):
    gds = tmp_path / "abut_overlap.gds"
    top = build_case(gds, cells.NAMES[:1], shift=100)
    assert run_drc(gds, top, tmp_path / "drc")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "bad.lyrdb"
    report.write_text("<report-database><items><item><values/></item></items></report-database>")
    with pytest.raises(ValueError):
        violations(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        violations(tmp_path / "missing.lyrdb")


def test_drc_script_present():
    assert drc_script().is_file() and os.access(drc_script(), os.R_OK)
