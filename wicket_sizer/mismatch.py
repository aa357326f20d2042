"""Mismatch by Pelgrom's law with the kit's coefficients, for any cell; and the statistics of a Monte Carlo's offsets.

The kit's continuous models (the combined library under PDK_ROOT, which the project and signoff load) give each
nfet_g5v0d10v5 and pfet_g5v0d10v5 a threshold shift whose mismatch part is

    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1, 1) / sqrt(l * w * mult)

with l and w in um and w the whole width over all fingers: one device's sigma(VT) is the coefficient over the square
root of its gate area, and a pair's sigma(dVT) is sqrt(2) times that (Pelgrom). The coefficients are read from the
kit's models_global.spice at run time, never retyped, and the form is checked in models_fet.spice. How each device's
error reaches a cell's output is the cell's: the follower's is in wicket_sizer.model.follower.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

from .corners import COMBINED, pdk_root
from .design import KIT_MODEL

GLOBAL = "continuous/models_global.spice"
FETS = "continuous/models_fet.spice"
KINDS = ("nfet", "pfet")


class MismatchError(ValueError):
    """The kit's mismatch coefficients can't be read, or an input can't be used."""


def _parameter(kind: str) -> str:
    return f"sw_mm_vth0_{KIT_MODEL[kind]}"


def read_coefficients(root: Path | None = None) -> dict[str, float]:
    """Each device kind's mismatch coefficient in V um (one device's sigma(VT) times sqrt(W L)), from the kit."""
    lib = Path(root) / COMBINED if root is not None else pdk_root() / COMBINED
    try:
        text, fets = (lib / GLOBAL).read_text(), (lib / FETS).read_text()
    except FileNotFoundError as err:
        raise MismatchError(f"the kit's mismatch model is missing: {err.filename}") from None
    found = {}
    for kind in KINDS:
        name = _parameter(kind)
        hits = re.findall(rf"^\+?\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(hits) != 1:
            raise MismatchError(f"{lib / GLOBAL}: {len(hits)} definitions of {name}, not one")
        try:
            value = float(hits[0])
        except ValueError:
            raise MismatchError(f"{lib / GLOBAL}: {name} = {hits[0]!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise MismatchError(f"{lib / GLOBAL}: {name} = {value} is no usable coefficient")
        form = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
        if form not in fets:
            raise MismatchError(f"{lib / FETS}: no threshold term {form}; the form the prediction assumes has changed")
        found[kind] = value
    return found


def sigma_vt_v(coefficient_v_um: float, w_um: float, l_um: float) -> float:
    """One device's sigma(VT): the coefficient over the square root of its whole gate area."""
    for name, v in (("coefficient", coefficient_v_um), ("W", w_um), ("L", l_um)):
        if not (math.isfinite(v) and v > 0):
            raise MismatchError(f"{name} = {v} can't give a sigma")
    return coefficient_v_um / math.sqrt(w_um * l_um)


def statistics(samples_mv: list[float]) -> dict[str, float]:
    """Mean, sigma (n - 1) and |mean| + 3 sigma of a Monte Carlo's offsets in mV; fewer than two samples, or one
    that is not a number, raise."""
    values = [float(v) for v in samples_mv]
    if len(values) < 2:
        raise MismatchError(f"{len(values)} Monte Carlo sample(s): a sigma needs two or more")
    if not all(math.isfinite(v) for v in values):
        raise MismatchError("a Monte Carlo sample is not a number")
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return {"mean_mv": mean, "sigma_mv": sigma, "bound_mv": abs(mean) + 3 * sigma, "n": n}


_KIT: dict[str, dict[str, float]] = {}


def kit_coefficients() -> dict[str, float]:
    """read_coefficients() of the kit under PDK_ROOT, read once a process."""
    root = str(pdk_root())
    if root not in _KIT:
        _KIT[root] = read_coefficients(Path(root))
    return dict(_KIT[root])
