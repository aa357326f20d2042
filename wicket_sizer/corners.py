"""The specification's corners, read from the locked limits, and the ngspice header that sets one up.

A corner names a process (tt, ss, ff), a supply, a temperature and, for ss and ff, the resistor and capacitor corners
(high or low). The header includes the kit's continuous models piece by piece from the combined library under
PDK_ROOT, as its own `.lib` sections do, but with the resistor and capacitor parameter files of the corner in place
of the nominal ones, and sets the temperature, vdd and the corner's parameters (cl, ...).
"""

from __future__ import annotations

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import ROOT, DesignError

LIMITS = ROOT / "signoff" / "follower.limits.toml"
COMBINED = "sky130A/libs.tech/combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str = "nom"
    cap: str = "nom"
    params: tuple = ()    # (name, value) pairs of the corner's .params (cl, vin_span, ...)


def load_corners(path: Path = LIMITS) -> dict[str, Corner]:
    """Every [[corner]] of the limits file by name; a missing or garbled entry raises DesignError naming it."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as err:
        raise DesignError(f"{path}: not readable as TOML ({err})") from None
    corners = {}
    for k, entry in enumerate(data.get("corner", [])):
        where = f"{path}: corner {k + 1}"
        try:
            name, process = str(entry["name"]), str(entry["process"])
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError) as err:
            raise DesignError(f"{where}: missing or garbled entry ({err!r})") from None
        if process not in PROCESSES:
            raise DesignError(f"{where}: process {process!r} is none of {', '.join(PROCESSES)}")
        res, cap = str(entry.get("res", "nom")), str(entry.get("cap", "nom"))
        if res not in RESCAP or cap not in RESCAP:
            raise DesignError(f"{where}: res and cap are high, low or absent, not {res!r} and {cap!r}")
        if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
            raise DesignError(f"{where}: vdd {vdd} or temp {temp} can't be used")
        corners[name] = Corner(name, process, vdd, temp, res, cap, tuple(dict(entry.get("params", {})).items()))
    if not corners:
        raise DesignError(f"{path}: no [[corner]]")
    return corners


def corner(name: str, path: Path = LIMITS) -> Corner:
    corners = load_corners(path)
    if name not in corners:
        raise DesignError(f"no corner {name!r} in {path}; it has {', '.join(corners)}")
    return corners[name]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / COMBINED / "sky130.lib.spice").is_file():
        raise DesignError(f"the kit's combined models are not under PDK_ROOT ({root!r})")
    return Path(root)


def header(c: Corner, root: Path | None = None, mismatch: bool = False) -> str:
    """ngspice lines that load the kit at corner c and set .temp, vdd and the corner's parameters."""
    lib = (root or pdk_root()) / COMBINED
    rescap = f"res_{RESCAP[c.res]}__cap_{RESCAP[c.cap]}"
    lines = [f"* corner {c.name}: {c.process}, {c.vdd_v:g} V, {c.temp_c:g} C, res {c.res}, cap {c.cap}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{c.process}.spice", f"continuous/parameters_res_{c.res}.spice",
             f"continuous/parameters_cap_{c.cap}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{c.process}.spice", f"corners/{c.process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (lib / name).is_file():
            raise DesignError(f"the kit has no {lib / name}")
        lines.append(f".include {lib / name}")
    lines += [f".temp {c.temp_c:g}", f".param vdd={c.vdd_v:g}"]
    lines += [f".param {key}={value:g}" for key, value in c.params]
    return "\n".join(lines) + "\n"
