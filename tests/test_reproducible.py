"""The committed design point is the engine's output: `wicket-sizer size` with the committed inputs, its proof by
ngspice included, written to a temporary file and compared byte for byte (about 3 minutes; its own file, so that
`make test` runs it beside the other test files: design review DR-51)."""

import pytest

from wicket_sizer.cli import main
from wicket_sizer.design import DESIGN_POINT
from wicket_sizer.model import nmos2_core as model
from wicket_sizer.sizing import follower as sz


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("size") / "dp.json"
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(model, "TABLES_FOLDER", model.TABLES)
        mp.setattr(sz, "_TABLES", {})
        code = main(["size", "--out", str(out), "--plot", ""])
    return code, out


def test_size_writes_a_generated_design_point(sized):
    # Case: `wicket-sizer size` with the committed inputs. Figure: exit 0 and a first line that says what
    # generated the file.
    code, out = sized
    assert code == 0
    assert out.read_text().splitlines()[0].startswith('{"generated": "by `wicket-sizer size`')


def test_committed_design_point_is_the_engines_output(sized):
    # Case: the same run. Figure: its bytes equal the committed design point's, byte for byte.
    code, out = sized
    assert code == 0
    assert out.read_bytes() == DESIGN_POINT.read_bytes(), (
        "the committed design point designs/wicket_follower.design.json is stale: run `make size` and commit it")
