"""One batch ngspice run: a deck in its own folder, one thread, a fixed seed, and every error raised.

Any error line in the log, a non-zero exit, a missing output file or an output line that does not parse raises
NgspiceError naming the log, so a failed run never turns into a figure.
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

SEED = 1
# Processes of a pool that shares the cores (ngspice runs, one thread each, and the engine's table solves): the
# machine's cores, at least 2 and at most 8. Results do not depend on it: each task is computed alone.
WORKERS = max(2, min(8, os.cpu_count() or 2))
# Lines of an ngspice log that void a run (a note or a warning does not).
ERROR_LINE = re.compile(r"^\s*(error|.*\berror:|.*could not find|.*unknown (subckt|model|parameter)|.*no such vector"
                        r"|.*singular matrix|.*timestep too small|.*simulation\(s\) aborted|.*fatal)", re.I)


# A line that ngspice's print writes for a scalar: 'name = number'.
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(text: str) -> dict[str, list[float]]:
    """The 'name = number' lines of an ngspice log, each name's numbers in the order printed; a line whose value is
    no number is left out (a figure that a reader needs and does not find there is the reader's error to raise)."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        m = PRINTED.match(line)
        if m:
            try:
                found.setdefault(m.group(1), []).append(float(m.group(2)))
            except ValueError:
                continue
    return found


class NgspiceError(RuntimeError):
    """An ngspice run that failed; the message names its log."""


def run(deck: str, folder: Path, outputs: tuple[str, ...] = ()) -> str:
    """Write deck.sp in folder, run `ngspice -b` there with OMP_NUM_THREADS=1 and a fixed seed, and return the log.

    The seed line goes right after the title. outputs are files the deck must write into folder. No wall-clock limit
    is set: a run is bounded by its own counts (ngspice's iteration limits, the deck's points and samples), and a
    hang by the limit of the job that runs it (CI's), so that no verdict depends on the machine's speed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n.option seed={SEED}\n{body}")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / "ngspice.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if done.returncode != 0 or bad:
        raise NgspiceError(f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'see the log'}; log {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise NgspiceError(f"ngspice wrote no {', '.join(missing)}; log {log}")
    return text


def read_columns(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Read a file written by `wrdata` with wr_singlescale and wr_vecnames: a header of vector names, then rows
    of numbers. Every name must be in the header and every row must parse, or NgspiceError names the file."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise NgspiceError(f"{path} is empty")
    header = lines[0].split()
    index = {}
    for name in names:
        if name not in header:
            raise NgspiceError(f"{path}: no column {name!r} in its header")
        index[name] = header.index(name)
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise NgspiceError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NgspiceError(f"{path}:{number}: a field that is not a number: {line.strip()[:80]}") from None
        for name in names:
            columns[name].append(values[index[name]])
    return columns
