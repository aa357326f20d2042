"""Values of the kit's passive devices at a corner, from one ngspice run of the kit's own models (never retyped).

sky130_fd_pr__res_high_po_0p35 of length l_um: its small-signal resistance from an operating point with 10 mV across
it (body at 0 V). sky130_fd_pr__cap_mim_m3_1 of w_um x l_um: its capacitance from the admittance of an AC run at
1 MHz. One deck measures both, at the corner's process, resistor and capacitor corners and temperature. Each run has
a folder of its own under build/kit_values (a fresh name, so that runs of several processes at once never share
one); a run that succeeds removes it, a failed one keeps it for the log its error names.
"""

from __future__ import annotations

import functools
import math
import shutil
import tempfile

import numpy as np
from pathlib import Path

from . import ngspice
from .corners import Corner, header
from .design import KIT_MODEL, ROOT, DesignError

RUNS = ROOT / "build" / "kit_values"
V_TEST = 0.01
F_TEST_HZ = 1e6


def deck(c: Corner, res_l_um: float, cap_w_um: float, cap_l_um: float) -> str:
    return "\n".join([
        f"* kit values at {c.name}: {KIT_MODEL['res']} l={res_l_um:g}, {KIT_MODEL['mim']} {cap_w_um:g} x {cap_l_um:g} um",
        header(c).rstrip(),
        f"XR r 0 0 {KIT_MODEL['res']} l={res_l_um:.6g}",
        f"VR r 0 {V_TEST:g}",
        f"XC c 0 {KIT_MODEL['mim']} w={cap_w_um:.6g} l={cap_l_um:.6g}",
        f"VC c 0 dc 0 ac 1",
        ".control",
        "op",
        f"let r_ohm = {V_TEST:g} / abs(i(VR))",
        "print r_ohm",
        f"ac lin 1 {F_TEST_HZ:g} {F_TEST_HZ:g}",
        f"let c_f = abs(imag(i(VC))) / (2 * 3.141592653589793 * {F_TEST_HZ:g})",
        "print c_f",
        ".endc", ".end", ""])


def parse(text: str, names: tuple[str, ...], positive: bool = True) -> dict[str, float]:
    """The 'name = number' lines of a log for each of names; a missing or non-numeric one raises, and so does one
    that is not finite, or (with positive) not greater than 0."""
    found = {}
    for line in text.splitlines():
        key, sep, value = line.partition("=")
        if sep and key.strip() in names:
            try:
                found[key.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ngspice.NgspiceError(f"unparsed line: {line.strip()}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise ngspice.NgspiceError(f"ngspice printed no {', '.join(missing[:4])}")
    for name, value in found.items():
        if not math.isfinite(value) or (positive and value <= 0):
            raise ngspice.NgspiceError(f"{name} = {value} is no usable value")
    return found


@functools.lru_cache(maxsize=64)
def values(c: Corner, res_l_um: float, cap_w_um: float, cap_l_um: float, out: Path = RUNS) -> tuple[float, float]:
    """(RZ in ohm, CC in F) of the kit's devices at corner c."""
    if min(res_l_um, cap_w_um, cap_l_um) <= 0:
        raise DesignError("resistor length and capacitor sides must be greater than 0")
    Path(out).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{c.name}.", dir=out))
    text = ngspice.run(deck(c, res_l_um, cap_w_um, cap_l_um), folder)
    got = parse(text, ("r_ohm", "c_f"))
    shutil.rmtree(folder)
    return got["r_ohm"], got["c_f"]


# The two sizes each of the kit's resistor (lengths, um) and capacitor (square sides, um) that `rates` measures.
RATE_RES_L_UM = (2.0, 10.0)
RATE_CAP_SIDE_UM = (5.0, 20.0)


@functools.lru_cache(maxsize=64)
def rates(c: Corner, out: Path = RUNS) -> dict[str, float]:
    """The kit's resistor and capacitor at corner c as the sizing engine uses them, from two ngspice runs of each
    device's model (two sizes each, never retyped): R(l) = r_end_ohm + r_ohm_per_um * l for
    sky130_fd_pr__res_high_po_0p35, and C(w, l) = c_f_per_um2 * w * l + c_f_per_um * 2 (w + l) for
    sky130_fd_pr__cap_mim_m3_1."""
    (l_a, l_b), (s_a, s_b) = RATE_RES_L_UM, RATE_CAP_SIDE_UM
    r_a, c_a = values(c, l_a, s_a, s_a, out)
    r_b, c_b = values(c, l_b, s_b, s_b, out)
    r_per_um = (r_b - r_a) / (l_b - l_a)
    # C = ca s^2 + 4 cp s at the two sides: two equations in ca and cp.
    m = np.array([[s_a * s_a, 4 * s_a], [s_b * s_b, 4 * s_b]])
    ca, cp = np.linalg.solve(m, np.array([c_a, c_b]))
    got = {"r_end_ohm": r_a - r_per_um * l_a, "r_ohm_per_um": r_per_um, "c_f_per_um2": float(ca), "c_f_per_um": float(cp)}
    if got["r_ohm_per_um"] <= 0 or got["c_f_per_um2"] <= 0:
        raise ngspice.NgspiceError(f"{c.name}: the kit's resistor or capacitor does not grow with its size: {got}")
    return got


def resistance_ohm(rate: dict[str, float], l_um: float) -> float:
    return rate["r_end_ohm"] + rate["r_ohm_per_um"] * l_um


def capacitance_f(rate: dict[str, float], w_um: float, l_um: float) -> float:
    return rate["c_f_per_um2"] * w_um * l_um + rate["c_f_per_um"] * 2 * (w_um + l_um)
