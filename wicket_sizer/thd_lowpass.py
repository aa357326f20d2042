"""Total harmonic distortion of the lowpass's output at each tuned cutoff: the lowpass tran bench's post
(`python -m wicket_sizer.thd_lowpass`).

signoff runs it in the project's root after each run of the lowpass's tran bench (templates/bench_lp_tran.sp.j2),
with SIGNOFF_DIR the run's folder, where the deck wrote one record a cutoff: thd_setup_lo.txt and thd_vout_lo.txt
(fc_lo), then thd_setup_hi.txt and thd_vout_hi.txt (fc_hi), each pair in the format of the follower's tran bench
(wicket_sizer/thd.py): the setup one line `f_thd_hz F periods P`, the record wrdata's columns `time v(out)` of those
P settled periods sampled uniformly. It prints `thd_db = X` (6 significant digits) once a cutoff, fc_lo first:
harmonics 2 to thd.HARMONICS of the last thd.PERIODS periods (wicket_sizer.measure.thd_db). It exits 2, with the
reason on stderr and no figure at all, when either cutoff's file is missing or garbled, its record does not span the
periods its setup names or holds fewer than 2 x thd.PERIODS, or any harmonic of its last thd.PERIODS periods differs
from that of the thd.PERIODS before by more than thd.DRIFT_MAX of the fundamental (the output has not settled): the
checks of wicket_sizer/thd.py, read from its functions. A folder may be given as the one argument in place of
SIGNOFF_DIR.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from .measure import MeasureError, harmonic_drift, thd_db
from .thd import DRIFT_MAX, HARMONICS, PERIODS, ThdError, read_record, read_setup

# (cutoff, setup file, record file), in the order the figures are printed
RECORDS = (("lo", "thd_setup_lo.txt", "thd_vout_lo.txt"), ("hi", "thd_setup_hi.txt", "thd_vout_hi.txt"))


def figure(folder: Path, setup: str, data: str) -> tuple[float, float]:
    """(thd_db, drift) of one cutoff's record in folder; raises ThdError or MeasureError where no figure can be read."""
    f0_hz, periods = read_setup(folder / setup)
    t_s, v = read_record(folder / data)
    span = (t_s[-1] - t_s[0]) * f0_hz
    if abs(span - periods) > 1e-5 * periods:
        raise ThdError(f"{data} spans {span:.6g} periods of {f0_hz:.6g} Hz; {setup} names {periods}")
    drift = harmonic_drift(t_s, v, f0_hz, PERIODS, HARMONICS)
    if drift > DRIFT_MAX:
        raise ThdError(f"{data}: not settled: a harmonic of the last {PERIODS} periods differs from the {PERIODS} "
                       f"before by {drift:.3g} of the fundamental (at most {DRIFT_MAX:g})")
    return thd_db(t_s, v, f0_hz, PERIODS, HARMONICS), drift


def figures(folder: Path) -> list[tuple[float, float]]:
    """figure of each cutoff's record in RECORDS order; raises ThdError, naming the cutoff, where any gives none."""
    found = []
    for cutoff, setup, data in RECORDS:
        try:
            found.append(figure(Path(folder), setup, data))
        except (ThdError, MeasureError) as err:
            raise ThdError(f"fc_{cutoff}: {err}") from None
    return found


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    where = args[0] if len(args) == 1 else os.environ.get("SIGNOFF_DIR") if not args else None
    if not where:
        print("thd_lowpass: give the run's folder as the one argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(Path(where))
    except ThdError as err:
        print(f"thd_lowpass: {where}: {err}", file=sys.stderr)
        return 2
    for value, _ in found:
        print(f"thd_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
