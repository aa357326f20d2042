"""Total harmonic distortion of the follower's output: the tran bench's post (`python -m wicket_sizer.thd`).

signoff runs it in the project's root after each run of build/benches/tran.sp, with SIGNOFF_DIR the run's folder,
where the deck wrote two files: thd_setup.txt, one line `f_thd_hz F periods P` (the fundamental and the periods
written), and thd_vout.txt, wrdata's columns `time v(out)` of those P settled periods sampled uniformly. It prints
`thd_db = X`: harmonics 2 to HARMONICS of the last PERIODS periods (wicket_sizer.measure.thd_db). It exits 2, with
the reason on stderr and no figure, when a file is missing or garbled, the record does not span the periods the
setup names or holds fewer than 2 x PERIODS, or any harmonic of the last PERIODS periods differs from that of the
PERIODS before by more than DRIFT_MAX of the fundamental (the output has not settled). A folder may be given as
the one argument in place of SIGNOFF_DIR.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, harmonic_drift, thd_db

SETUP = "thd_setup.txt"
DATA = "thd_vout.txt"
PERIODS = 4               # periods a DFT reads, and periods compared before them
HARMONICS = 10            # harmonics 2 to 10; the bench samples 512 points a period
DRIFT_MAX = 1e-4          # -80 dB of the fundamental, 30 dB under the thd row's -50 dB


class ThdError(ValueError):
    """The tran bench's files can't give a figure; the message says which file and why."""


def read_setup(path: Path) -> tuple[float, int]:
    """(f_thd_hz, periods) from the deck's line `f_thd_hz F periods P`."""
    try:
        words = path.read_text().split()
    except FileNotFoundError:
        raise ThdError(f"{path.name} is missing: the deck did not write it") from None
    try:
        if len(words) != 4 or words[0] != "f_thd_hz" or words[2] != "periods":
            raise ValueError(" ".join(words))
        f0_hz, periods = float(words[1]), int(words[3])
    except ValueError as err:
        raise ThdError(f"{path.name}: garbled, not `f_thd_hz F periods P` ({err})") from None
    if not (math.isfinite(f0_hz) and f0_hz > 0 and periods > 0):
        raise ThdError(f"{path.name}: f_thd_hz {f0_hz!r} and periods {periods} can't be used")
    return f0_hz, periods


def read_record(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(time in s, v(out) in V) from wrdata's file with vector names and one scale."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ThdError(f"{path.name} is missing: the deck did not write it") from None
    if not lines or lines[0].split() != ["time", "v(out)"]:
        raise ThdError(f"{path.name}: the first line names {lines[0].split() if lines else 'nothing'}, "
                       "not time and v(out)")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        try:
            t_s, v = (float(word) for word in line.split())
        except ValueError:
            raise ThdError(f"{path.name}: line {k} is not two numbers: {line.strip()!r}") from None
        rows.append((t_s, v))
    if not rows:
        raise ThdError(f"{path.name}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def figure(folder: Path) -> tuple[float, float]:
    """(thd_db, drift) of the run in folder; raises ThdError or MeasureError where no figure can be read."""
    f0_hz, periods = read_setup(folder / SETUP)
    t_s, v = read_record(folder / DATA)
    span = (t_s[-1] - t_s[0]) * f0_hz
    if abs(span - periods) > 1e-5 * periods:
        raise ThdError(f"{DATA} spans {span:.6g} periods of {f0_hz:.6g} Hz; {SETUP} names {periods}")
    drift = harmonic_drift(t_s, v, f0_hz, PERIODS, HARMONICS)
    if drift > DRIFT_MAX:
        raise ThdError(f"not settled: a harmonic of the last {PERIODS} periods differs from the {PERIODS} before "
                       f"by {drift:.3g} of the fundamental (at most {DRIFT_MAX:g})")
    return thd_db(t_s, v, f0_hz, PERIODS, HARMONICS), drift


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    where = args[0] if len(args) == 1 else os.environ.get("SIGNOFF_DIR") if not args else None
    if not where:
        print("thd: give the run's folder as the one argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        value, _ = figure(Path(where))
    except (ThdError, MeasureError) as err:
        print(f"thd: {where}: {err}", file=sys.stderr)
        return 2
    print(f"thd_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
