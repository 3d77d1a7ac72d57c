from pathlib import Path

import klayout.db as db
import pytest

from arh import celltable, kitlef
from arh import template as T

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"


def test_inverter_row_against_hand_value():
    row = next(celltable.rows(GDS, ["arh_inv_2"]))
    name, width, height, fingers, near, _, kit_width, kit_height = row
    assert (width, height, fingers, near) == (3840, 7560, 3, "sg13g2_inv_2")
    assert (kit_width, kit_height) == (1920, 3780)
    # 3.84 x 7.56 = 29.03 um2 against 1.92 x 3.78 = 7.26 um2
    assert "| 29.03 | sg13g2_inv_2 | 1.92 | 3.78 | 7.26 | 4.00 |" in celltable.table(GDS, ["arh_inv_2"])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(celltable.TableError, match="not found"):
        celltable.outline(tmp_path / "arh_inv_2.gds", "arh_inv_2")


def test_layout_without_boundary_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("arh_inv_2")
    cell.shapes(layout.layer(*T.LAYER["Metal1.drawing"])).insert(db.Box(0, 0, 480, 7560))
    layout.write(str(tmp_path / "arh_inv_2.gds"))
    with pytest.raises(celltable.TableError, match="no prBoundary"):
        celltable.outline(tmp_path / "arh_inv_2.gds", "arh_inv_2")


def test_near_cell_missing_from_kit_lef_fails(tmp_path):
    lef = tmp_path / "nokit.lef"
    lef.write_text((ROOT / "tests" / "cases" / "kitlef_no_rails.lef").read_text())
    with pytest.raises(kitlef.KitLefError, match="no SIZE for macro sg13g2_inv_2"):
        list(celltable.rows(GDS, ["arh_inv_2"], lef))


def test_cell_without_near_cell_fails():
    with pytest.raises(celltable.TableError, match="no near kit cell"):
        list(celltable.rows(GDS, ["arh_nokit_1"]))


def cdl(tmp_path, body, pininfo="*.PININFO A:I B:I Y:O VDD:B VSS:B"):
    path = tmp_path / "cell.cdl"
    path.write_text(f"* test cell\n.SUBCKT cell Y A B VDD VSS\n{pininfo}\n{body}.ENDS\n")
    return path


@pytest.mark.parametrize("body", [
    "MP0 Y A VDD VDD sg13_lv_pmos w=3.28u l=0.13u ng=2\nMP1 Y B VDD VDD sg13_lv_pmos w=4.92u l=0.13u ng=3\n",
    "MP0 Y B VDD VDD sg13_lv_pmos w=4.92u l=0.13u ng=3\nMP1 Y A VDD VDD sg13_lv_pmos w=1.64u l=0.13u\n"
    "MP2 Y A VDD VDD sg13_lv_pmos w=1.64u l=0.13u\n",
])
def test_fingers_take_the_fewest_in_either_order(tmp_path, body):
    assert celltable.fingers_per_input(cdl(tmp_path, body)) == 2


def test_input_without_pmos_fails(tmp_path):
    path = cdl(tmp_path, "MP0 Y A VDD VDD sg13_lv_pmos w=1.64u l=0.13u\n")
    with pytest.raises(celltable.TableError, match="drives no PMOS"):
        celltable.fingers_per_input(path)


def test_schematic_without_pininfo_fails(tmp_path):
    path = cdl(tmp_path, "MP0 Y A VDD VDD sg13_lv_pmos w=1.64u l=0.13u\n", pininfo="")
    with pytest.raises(celltable.TableError, match="PININFO"):
        celltable.fingers_per_input(path)
