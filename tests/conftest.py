"""Shared helpers of the tests: the project's root, a batch ngspice run in its own folder, and a stand-in cell."""

import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_ngspice_raw(deck: str, folder: Path) -> tuple[int, str]:
    """Run one deck in batch with one thread; return its exit code and output, whatever they are (for the cases
    that must fail)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # No wall-clock limit: a run is bounded by its deck's counts, a hang by CI's limit (a verdict that hung on the
    # machine's speed would be a limit by seconds).
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    return done.returncode, done.stdout + done.stderr


def run_ngspice(deck: str, folder: Path) -> str:
    """Run one deck in batch with one thread; return its output. Any ngspice error fails the test."""
    code, text = run_ngspice_raw(deck, folder)
    if code != 0 or "error" in text.lower():
        pytest.fail(f"ngspice failed in {folder}:\n{text[-3000:]}")
    return text


def figures(text: str) -> dict[str, list[float]]:
    """The 'name = number' lines a bench prints, every value under its name."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            name, value = parts[0].strip(), parts[1].strip()
            try:
                found.setdefault(name, []).append(float(value))
            except ValueError:
                continue
    return found


def lowpass_standin(f0_hz: float, q: float, coupling: float = 0.0, control: str = "VDD", extra: str = "") -> str:
    """A stand-in for wicket_follower: a second-order lowpass of unity dc gain (L, R and C = 1 pF, f0_hz and q)
    behind an ideal buffer, so CL does not load it, with coupling x V(control) added in series with the buffer's
    output; extra holds lines that draw the control's node (a highpass from VDD, say)."""
    c = 1e-12
    l_h = 1.0 / ((2 * math.pi * f0_hz) ** 2 * c)
    r = math.sqrt(l_h / c) / q
    return f"""
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
E1 n1 VSS IN VSS 1
L1 n1 n2 {l_h}
R1 n2 n3 {r}
C1 n3 VSS {c}
E2 n4 VSS n3 VSS 1
{extra}
E3 OUT n4 {control} VSS {coupling:.9g}
VB VDD IBIAS 1
.ends
"""


# ---------------------------------------------------------------------------------------------------------------
# Reading the dissertation's tables as cut into tests/fixtures (Tables 2-3 and 2-4)

# Unit words of the paragraphs before Tables 2-3 and 2-4, to SI.
PARAGRAPH_UNITS = {r"\mu\text{S}": 1e-6, r"\text{ nS}": 1e-9, r"\text{ pF}": 1e-12, r"\text{ fF}": 1e-15,
                   r"\text{ k}\Omega": 1e3}


def paragraph_values(text: str, opening: str, cut_at: str, names: tuple[str, ...]) -> dict[str, float]:
    """The values "$name = number unit$" of the fixture's line that starts with opening, up to cut_at, in SI
    units; a missing line or value raises ValueError."""
    import re
    para = next((line for line in text.splitlines() if line.startswith(opening)), None)
    if para is None:
        raise ValueError("the paragraph of component values is missing")
    para = para.split(cut_at)[0]
    units = "|".join(re.escape(u) for u in PARAGRAPH_UNITS)
    values = {}
    for name in names:
        m = re.search(r"\$" + re.escape(name) + r" = ([0-9]+(?:\.[0-9]+)?) ?(" + units + r")\$", para)
        if m is None:
            raise ValueError(f"{name} with a number and a unit is not in the paragraph")
        values[name] = float(m[1]) * PARAGRAPH_UNITS[m[2]]
    return values


def as_printed(value_si: float, printed: tuple[str, str], units: dict[str, float]) -> float:
    """value_si in the printed unit, rounded to as many decimals as the printed figure has."""
    digits, unit = printed
    decimals = len(digits.split(".")[1]) if "." in digits else 0
    return round(value_si / units[unit], decimals)
