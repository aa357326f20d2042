"""The follower's offset, predicted: Pelgrom's law with the kit's mismatch coefficients and the sized areas, plus the
systematic part of Eqs. 2.84 to 2.88 (Section 2.8.1 of the dissertation).

The kit's continuous models (the combined library under PDK_ROOT, which the project and signoff load) give each
nfet_g5v0d10v5 and pfet_g5v0d10v5 a threshold shift whose mismatch part is

    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1, 1) / sqrt(l * w * mult)

with l and w in um and w the whole width over all fingers: one device's sigma(VT) is the coefficient over the square
root of its gate area, and a pair's sigma(dVT) is sqrt(2) times that (Pelgrom). The coefficients are read from the
kit's models_global.spice at run time, never retyped, and the form is checked in models_fet.spice.

Each device's VT error, held at its current by the loops, reaches Vout - Vin (= Vgs1 - Vgs2, SNS tied to OUT) as:
- M1, M2: directly (gain 1);
- MB1, MB2: as a current error gm_MB dVT, which M1 (M2) turns into gm_MB/gm1 dVT;
- M4 (M3): as a shift of v4 (v3), which moves M1's (M2's) drain and MB1's (MB2's) VSD, so
  (gds1 + gds_MB1)/gm1 dVT (Eq. 2.84's -gds/gm for M1 and the mirror's channel-length modulation, as Eq. 2.88);
- MB3: as a current error of M3, gm_MB3/gm3 dVT at v3, then as M3's own;
- MB0: moves I1 and I2 together, which first order leaves Vgs1 - Vgs2 alone: left out.
The sigmas add in power. The systematic part is Eq. 2.88's form at the operating point: Vout - Vin =
(V4 - V3)(k1 - gds_MB1/gm1), k1 = -gds1/gm1, V4 - V3 from the table solve (zero where Eq. 2.76 holds and both
sinks see one VDS). The specification judges |mean| + 3 sigma; the prediction is |systematic| + 3 sigma.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

from .corners import COMBINED, pdk_root
from .design import KIT_MODEL, Design
from .equations import follower as eq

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


def terms_v(design: Design, devices: dict[str, dict[str, float]], coefficients: dict[str, float]) -> dict[str, float]:
    """Each device's share of sigma(Vout - Vin) in V, input-referred as the module's docstring reads them."""
    s = {n: sigma_vt_v(coefficients[f.kind], f.w_um, f.l_um) for n, f in design.fets.items()}
    d = devices
    for name in ("M1", "M2", "M3", "MB1", "MB2", "MB3"):
        if not d[name]["gm"] > 0:
            raise MismatchError(f"{name}: gm = {d[name]['gm']} at the operating point")
    via_v4 = (d["M1"]["gds"] + d["MB1"]["gds"]) / d["M1"]["gm"]
    via_v3 = (d["M2"]["gds"] + d["MB2"]["gds"]) / d["M2"]["gm"]
    return {
        "M1": s["M1"],
        "M2": s["M2"],
        "MB1": s["MB1"] * d["MB1"]["gm"] / d["M1"]["gm"],
        "MB2": s["MB2"] * d["MB2"]["gm"] / d["M2"]["gm"],
        "M4": s["M4"] * via_v4,
        "M3": s["M3"] * via_v3,
        "MB3": s["MB3"] * d["MB3"]["gm"] / d["M3"]["gm"] * via_v3,
    }


def systematic_v(devices: dict[str, dict[str, float]], v4_v: float, v3_v: float) -> float:
    """Vout - Vin of the matched design: Eq. 2.88's form, (V4 - V3)(k1 - gds_MB1/gm1), k1 of Eq. 2.84."""
    m1 = devices["M1"]
    k1 = eq.dvgs_dvds_general(m1["gds"], m1["gm"])
    return (v4_v - v3_v) * (k1 - devices["MB1"]["gds"] / m1["gm"])


def predict(design: Design, devices: dict[str, dict[str, float]], nodes_v: dict[str, float],
            coefficients: dict[str, float]) -> dict[str, float]:
    """sigma, the systematic part and |systematic| + 3 sigma of Vout - Vin at one operating point, in mV."""
    sigma = math.sqrt(sum(t * t for t in terms_v(design, devices, coefficients).values()))
    sys_v = systematic_v(devices, nodes_v["v4"], nodes_v["v3"])
    if not (math.isfinite(sigma) and math.isfinite(sys_v)):
        raise MismatchError(f"the offset prediction is not a number (sigma {sigma}, systematic {sys_v})")
    return {"sigma_mv": float(1e3 * sigma), "sys_mv": float(1e3 * sys_v),
            "bound_mv": float(1e3 * (abs(sys_v) + 3 * sigma))}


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
