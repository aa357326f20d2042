"""The LEF abstract (wicket_sizer/layout/lef.py): its outline is the GDS's bounding box, its pins carry their
directions and uses, and the committed copy is the built one.

The built case is build/lef/wicket_follower.lef and build/gds/wicket_follower.gds, which `make layout` builds before
`make test`; a missing one fails here. The outline comparison is also held to hand-made boxes 5 nm (one grid step)
past each side, in both senses, and the LEF reader to a missing and a garbled file.
"""

import filecmp

import pytest

from wicket_sizer.design import ROOT, DesignError
from wicket_sizer.layout import lef as lf
from wicket_sizer.layout.geometry import Rect

CELL = "wicket_follower"
BUILT_LEF = ROOT / "build" / "lef" / f"{CELL}.lef"
BUILT_GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
COMMITTED_LEF = ROOT / "lef" / f"{CELL}.lef"


def test_built_lef_outline_is_the_gds_bounding_box():
    assert BUILT_LEF.is_file() and BUILT_GDS.is_file(), "`make layout` builds the GDS and the LEF before `make test`"
    outline = lf.read_lef_outline_nm(BUILT_LEF, CELL)
    box = lf.gds_bbox_nm(BUILT_GDS, CELL)
    assert lf.outline_problems(outline, box) == []
    # The thick-oxide marker that Magic grows only on GDS output reaches below the p-tap ring's metal (-0.41 um at
    # the committed point): the outline's bottom edge is the marker's, lower than every metal.
    assert outline.y0 < -410


def test_built_lef_pins_directions_and_uses():
    text = BUILT_LEF.read_text()
    for port, (direction, use) in lf.PORT_LEF.items():
        block = text.split(f"PIN {port}\n", 1)[1].split(f"END {port}", 1)[0]
        assert f"DIRECTION {direction.upper()} ;" in block
        assert f"USE {use.upper()} ;" in block
    assert "CLASS BLOCK ;" in text and "\n  OBS\n" in text


def test_committed_lef_is_the_built_one():
    """signoff's rebuilt check holds the same; this names the command that refreshes the copy."""
    assert filecmp.cmp(COMMITTED_LEF, BUILT_LEF, shallow=False), \
        "lef/wicket_follower.lef differs from build/lef/: `make layout` and copy the built LEF to lef/"


GDS_BOX = Rect(-2540, -625, 61450, 66445)


@pytest.mark.parametrize("side,moved", [
    ("left", Rect(-2535, -625, 61450, 66445)), ("bottom", Rect(-2540, -620, 61450, 66445)),
    ("right", Rect(-2540, -625, 61445, 66445)), ("top", Rect(-2540, -625, 61450, 66440)),
])
def test_outline_one_grid_step_inside_is_named(side, moved):
    problems = lf.outline_problems(moved, GDS_BOX)
    assert problems == [f"the LEF's {side} edge lies 5 nm inside the GDS's: layout outside the abstract"]
    # the other order: the same boxes swapped put that side outside
    assert lf.outline_problems(GDS_BOX, moved) == [f"the LEF's {side} edge lies 5 nm outside the GDS's"]


def test_outline_equal_has_no_problem():
    assert lf.outline_problems(GDS_BOX, Rect(-2540, -625, 61450, 66445)) == []


def test_lef_reader_missing_and_garbled(tmp_path):
    with pytest.raises(DesignError, match="no LEF"):
        lf.read_lef_outline_nm(tmp_path / "none.lef", CELL)
    bad = tmp_path / "bad.lef"
    bad.write_text(f"MACRO {CELL}\n  ORIGIN 2.540 x ;\n  SIZE 63.990 BY 67.070 ;\nEND {CELL}\n")
    with pytest.raises(DesignError, match="can't read"):
        lf.read_lef_outline_nm(bad, CELL)
    bad.write_text(f"MACRO {CELL}\n  ORIGIN 2.540 0.625 ;\nEND {CELL}\n")
    with pytest.raises(DesignError, match="no ORIGIN and SIZE"):
        lf.read_lef_outline_nm(bad, CELL)
    bad.write_text(f"MACRO other\n  ORIGIN 2.540 0.625 ;\n  SIZE 63.990 BY 67.070 ;\nEND other\n")
    with pytest.raises(DesignError, match="no ORIGIN and SIZE"):
        lf.read_lef_outline_nm(bad, CELL)


def test_gds_bbox_missing_garbled_and_wrong_cell(tmp_path):
    with pytest.raises(DesignError, match="no GDS"):
        lf.gds_bbox_nm(tmp_path / "none.gds", CELL)
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a GDS stream")
    with pytest.raises(DesignError, match="not a readable GDS"):
        lf.gds_bbox_nm(bad, CELL)
    with pytest.raises(DesignError, match="no cell named nocell"):
        lf.gds_bbox_nm(BUILT_GDS, "nocell")


def test_abstract_tcl_sets_the_outline_and_writes_pins_only():
    text = lf.abstract_tcl(CELL, "build/gds/x.gds", "build/lef/x.lef", GDS_BOX)
    assert "box values -2.540 -0.625 61.450 66.445\nunits internal\nproperty FIXED_BBOX [box values]" in text
    assert "lef write build/lef/x.lef -pinonly" in text
    assert "port VSS class inout; port VSS use ground" in text
