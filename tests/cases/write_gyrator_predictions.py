"""Writes tests/cases/gyrator_predictions.json: every case of both active inductors' prediction check sized at its
corner (the sizing alone, no bench), each run's predicted and printed figures and its drawn capacitors, or its
refusal. tests/test_gyrator_nmos2.py holds the sizing to this record. Its first writing (commit 656d2e4) came before
the all-NMOS-II core's model moved into wicket_sizer.model.nmos2_core, so that the move was shown to change no
prediction; a change of the model that moves a prediction writes it again, committed with that change.

Run from the project's root: python tests/cases/write_gyrator_predictions.py [OUT]
"""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wicket_sizer.sizing import gyrator as cgcs_sizing, nmos2_inductor as nmos2_sizing  # noqa: E402
from wicket_sizer.table import gyrator as cgcs_check, nmos2_inductor as nmos2_check  # noqa: E402

OUT = ROOT / "tests" / "cases" / "gyrator_predictions.json"


def record(results) -> dict:
    out = {}
    for r in results:
        key = f"{r.case.name}@{r.case.corner}"
        if r.sized is None:
            out[key] = {"refused": r.refusal}
            continue
        s = r.sized
        got = {"predicted": dict(s.predicted), "printed": dict(s.printed)}
        for name in ("c1_mim_f", "c3_mim_f", "c1_side_um", "c3_side_um", "caps_f"):
            if hasattr(s, name):
                got[name] = getattr(s, name)
        out[key] = got
    return out


def predictions() -> dict:
    return {"cgcs_inductor": record(cgcs_check.size_all(cgcs_sizing.load_cases(cgcs_sizing.CASES))),
            "nmos2_inductor": record(nmos2_check.size_all(nmos2_sizing.load_cases(nmos2_sizing.CASES)))}


def main(argv: list[str]) -> int:
    out = Path(argv[0]) if argv else OUT
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    where = f"commit {commit}" + (" (working tree dirty)" if dirty else "")
    body = {"generated": f"by tests/cases/write_gyrator_predictions.py at {where}", **predictions()}
    out.write_text(json.dumps(body, indent=1, sort_keys=True) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
