"""The follower's design point and its specification input: reading, checking, and the figures derived from them.

The design point (designs/wicket_follower.design.json) holds every W, L, finger count, R and C once; the branch
currents follow from IBIAS and the mirror ratios of MB0 to MB3 (all at one length), so nothing is typed twice.
The specification input (designs/follower.toml) holds the input window, written directly (design review DR-2).
"""

from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_POINT = ROOT / "designs" / "wicket_follower.design.json"
SPEC_INPUT = ROOT / "designs" / "follower.toml"

PORTS = ("IN", "SNS", "OUT", "IBIAS", "VDD", "VSS")
TRANSISTORS = ("MB0", "MB1", "MB2", "MB3", "M1", "M2", "M3", "M4")
PFETS = ("MB0", "MB1", "MB2", "MB3")
KIT_MODEL = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "res": "sky130_fd_pr__res_high_po_0p35",
}
# Smallest sizes the kit's 5 V devices take (finger width and length), in um.
MIN_FINGER_W_UM = 0.42
MIN_L_UM = 0.5
# Source and drain diffusion length of one finger as the layout draws it (contact plus its gate spacing), in um.
SD_LENGTH_UM = 0.29
RES_W_UM = 0.35


class DesignError(ValueError):
    """A design point or specification input that can't be used; the message names the file and the field."""


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str
    w_um: float
    l_um: float
    nf: int

    @property
    def finger_w_um(self) -> float:
        return self.w_um / self.nf

    def junctions(self) -> dict[str, float]:
        """ad, as (um2) and pd, ps (um) of an nf-finger device with shared inner diffusions, drain inside."""
        wf, sd = self.finger_w_um, SD_LENGTH_UM
        drains, sources = (self.nf + 1) // 2, (self.nf + 2) // 2
        return {"ad": drains * wf * sd, "as": sources * wf * sd,
                "pd": 2 * drains * (wf + sd), "ps": 2 * sources * (wf + sd)}


@dataclass(frozen=True)
class Design:
    cell: str
    ibias_ua: float
    fets: dict[str, Fet]
    cc_w_um: float
    cc_l_um: float
    rz_l_um: float
    rs1_l_um: float | None
    rs2_l_um: float | None
    source: Path
    rs1_segments: int = 1   # RS1 as this many equal segments in parallel, each rs1_l_um long
    rs2_segments: int = 1

    def current_ua(self, name: str) -> float:
        """Drain current of a mirror output (MB1..MB3, the lowpass's MBQ): IBIAS times its width ratio to MB0 (one
        length for all)."""
        return self.ibias_ua * self.fets[name].w_um / self.fets["MB0"].w_um

    @property
    def currents_ua(self) -> dict[str, float]:
        return {"I1": self.current_ua("MB1"), "I2": self.current_ua("MB2"), "I3": self.current_ua("MB3")}

    def eq_2_76(self) -> tuple[float, float]:
        """Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology, Section 2.8.1,
        Eq. 2.76: W4/W3 = (I1 + I2)/I3. Returns (W4/W3 as drawn, (I1 + I2)/I3 from the mirror ratios)."""
        i = self.currents_ua
        return self.fets["M4"].w_um / self.fets["M3"].w_um, (i["I1"] + i["I2"]) / i["I3"]


def _number(value, where: str, positive: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} must be a number, not {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where} must be greater than 0, not {value!r}")
    return float(value)


def _read_point(path: Path):
    """A design point's JSON; DesignError where it is missing or garbled."""
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: design point not found") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise DesignError(f"{path}: not readable as JSON ({err})") from None


def _fet_entry(devices: dict, name: str, kind: str, where: str) -> Fet:
    """devices[name] of a design point, read and checked as a transistor of the given kind."""
    entry = devices.get(name)
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: devices.{name} is missing")
    if entry.get("kind") != kind:
        raise DesignError(f"{where}: devices.{name}.kind must be {kind!r}, not {entry.get('kind')!r}")
    w = _number(entry.get("w_um"), f"{where}: devices.{name}.w_um")
    l = _number(entry.get("l_um"), f"{where}: devices.{name}.l_um")
    nf = entry.get("nf")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise DesignError(f"{where}: devices.{name}.nf must be a whole number of fingers, 1 or more, not {nf!r}")
    if l < MIN_L_UM:
        raise DesignError(f"{where}: devices.{name}.l_um = {l} is under the 5 V devices' {MIN_L_UM} um")
    if w / nf < MIN_FINGER_W_UM:
        raise DesignError(f"{where}: devices.{name} fingers are {w / nf:.3f} um wide, under {MIN_FINGER_W_UM} um")
    return Fet(name, kind, w, l, nf)


def load_design(path: Path | str = DESIGN_POINT) -> Design:
    """Read and check a design point; any missing or garbled field raises DesignError naming it."""
    path = Path(path)
    data = _read_point(path)
    if not isinstance(data, dict):
        raise DesignError(f"{path}: the design point is a JSON object")
    where = str(path)
    for key in ("cell", "ibias_ua", "devices"):
        if key not in data:
            raise DesignError(f"{where}: missing field {key!r}")
    devices = data["devices"]
    if not isinstance(devices, dict):
        raise DesignError(f"{where}: devices must be an object")
    fets = {name: _fet_entry(devices, name, "pfet" if name in PFETS else "nfet", where) for name in TRANSISTORS}
    lengths = {fets[n].l_um for n in PFETS}
    if len(lengths) != 1:
        raise DesignError(f"{where}: MB0..MB3 must share one length, so that their width ratios set the currents")

    def part(name, kind, optional=False):
        entry = devices.get(name)
        if entry is None and optional:
            return None
        if not isinstance(entry, dict) or entry.get("kind") != kind:
            raise DesignError(f"{where}: devices.{name} must be an object of kind {kind!r}")
        return entry

    cc = part("CC", "mim")
    rz = part("RZ", "res")
    rs1, rs2 = part("RS1", "res", True), part("RS2", "res", True)
    if (rs1 is None) != (rs2 is None):
        raise DesignError(f"{where}: RS1 and RS2 come together (Eq. 2.77) or not at all")

    def segments(entry, name):
        n = 1 if entry is None else entry.get("segments", 1)
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise DesignError(f"{where}: devices.{name}.segments must be a whole number, 1 or more, not {n!r}")
        return n
    return Design(
        cell=str(data["cell"]),
        ibias_ua=_number(data["ibias_ua"], f"{where}: ibias_ua"),
        fets=fets,
        cc_w_um=_number(cc.get("w_um"), f"{where}: devices.CC.w_um"),
        cc_l_um=_number(cc.get("l_um"), f"{where}: devices.CC.l_um"),
        rz_l_um=_number(rz.get("l_um"), f"{where}: devices.RZ.l_um"),
        rs1_l_um=None if rs1 is None else _number(rs1.get("l_um"), f"{where}: devices.RS1.l_um"),
        rs2_l_um=None if rs2 is None else _number(rs2.get("l_um"), f"{where}: devices.RS2.l_um"),
        source=path,
        rs1_segments=segments(rs1, "RS1"), rs2_segments=segments(rs2, "RS2"),
    )


@dataclass(frozen=True)
class Window:
    vin_lo_v: float
    vin_hi_v: float
    points: int

    def at(self, where: str) -> float:
        """The input at the window's low end, middle or high end."""
        return {"lo": self.vin_lo_v, "mid": 0.5 * (self.vin_lo_v + self.vin_hi_v), "hi": self.vin_hi_v}[where]


# Every entry the specification input may hold, by table (None: a top-level entry). Each is read: the window by the
# benches and the engine, [load] cl_f by the engine (`wicket-sizer size` sizes and proves for it), [targets] and
# [sizing] by the engine, cell and ports checked against the one cell and pin order the project draws. An entry not
# listed is refused by name, so that nothing written there is silently unread (design review DR-47). The supplies and
# temperatures are the locked limits' corners, which no entry here restates.
SPEC_ENTRIES = {
    None: {"cell", "ports", "load", "window", "targets", "sizing"},
    "load": {"cl_f"},
    "window": {"vin_lo_v", "vin_hi_v", "points"},
    "targets": {"bw_min_mhz", "pm_min_deg", "window_margin_v", "idd_max_ua", "offset_max_mv"},
    "sizing": {"ibias_ua", "finger_w_um", "sizing_corner", "crossings", "density_vds_v", "rs2_drop_mv", "wiring",
               "l_pfet_um", "l_pair_um", "l_sink_um", "gm_id_pfet", "gm_id_pair", "gm_id_sink", "i1_ua", "i3_ua",
               "cc_side_um", "rz_l_um"},
}
CELL = "wicket_follower"


def load_spec(path: Path | str = SPEC_INPUT) -> dict:
    """Read the specification input; the window must be 1.0 V wide (design review DR-1, DR-2). An entry the project
    does not read, a cell or pin order other than the one drawn, or a load that is not a positive number raises
    DesignError naming it; the load is kept as "_cl_f"."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: specification input not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise DesignError(f"{path}: not readable as TOML ({err})") from None
    unknown = sorted(set(data) - SPEC_ENTRIES[None])
    for table, keys in SPEC_ENTRIES.items():
        if table is not None and isinstance(data.get(table), dict):
            unknown += [f"{table}.{k}" for k in sorted(set(data[table]) - keys)]
    if unknown:
        raise DesignError(f"{path}: no part of the project reads {', '.join(unknown)}; the supplies and temperatures "
                          "are the locked limits' corners" if "supply" in unknown else
                          f"{path}: no part of the project reads {', '.join(unknown)}")
    if data.get("cell") != CELL:
        raise DesignError(f"{path}: cell must be {CELL!r}, the cell this input sizes, not {data.get('cell')!r}")
    if data.get("ports") != list(PORTS):
        raise DesignError(f"{path}: ports must be {list(PORTS)}, the drawn cell's pins in order, not "
                          f"{data.get('ports')!r}")
    load = data.get("load")
    if not isinstance(load, dict):
        raise DesignError(f"{path}: missing table [load]")
    data["_cl_f"] = _number(load.get("cl_f"), f"{path}: load.cl_f")
    window = data.get("window")
    if not isinstance(window, dict):
        raise DesignError(f"{path}: missing table [window]")
    lo = _number(window.get("vin_lo_v"), f"{path}: window.vin_lo_v")
    hi = _number(window.get("vin_hi_v"), f"{path}: window.vin_hi_v")
    if abs(hi - lo - 1.0) > 1e-9:
        raise DesignError(f"{path}: the window is vin_lo_v to vin_lo_v + 1.0 V, not {lo} to {hi}")
    points = window.get("points")
    if isinstance(points, bool) or not isinstance(points, int) or points < 3:
        raise DesignError(f"{path}: window.points must be a whole number of 3 or more")
    data["_window"] = Window(lo, hi, points)
    return data


# ---------------------------------------------------------------------------------------------------------------
# The lowpass's design point (wicket_lowpass): the core's eight devices, the Q-setting loss MQ and its mirror MBQ,
# and the two MIMs C1 (at OUT) and C3 (at v3); no CC and no RZ. Written by `wicket-sizer size designs/lowpass.toml`.

LOWPASS_POINT = ROOT / "designs" / "wicket_lowpass.design.json"
LOWPASS_TRANSISTORS = TRANSISTORS + ("MQ", "MBQ")
LOWPASS_PFETS = PFETS + ("MBQ",)


@dataclass(frozen=True)
class LowpassDesign:
    """The lowpass's devices as a Design (the core's fields; cc_w_um, cc_l_um and rz_l_um are 0: the cell has
    neither), with the sides of the two MIMs."""
    design: Design
    c1_w_um: float
    c1_l_um: float
    c3_w_um: float
    c3_l_um: float


def load_lowpass_design(path: Path | str = LOWPASS_POINT) -> LowpassDesign:
    """Read and check the lowpass's design point; any missing or garbled field raises DesignError naming it."""
    path = Path(path)
    data = _read_point(path)
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise DesignError(f"{path}: the design point is a JSON object with a devices object")
    where = str(path)
    for key in ("cell", "ibias_ua"):
        if key not in data:
            raise DesignError(f"{where}: missing field {key!r}")
    devices = data["devices"]
    fets = {name: _fet_entry(devices, name, "pfet" if name in LOWPASS_PFETS else "nfet", where)
            for name in LOWPASS_TRANSISTORS}
    if len({fets[n].l_um for n in LOWPASS_PFETS}) != 1:
        raise DesignError(f"{where}: MB0..MB3 and MBQ must share one length, so that their width ratios set the "
                          "currents")
    if fets["MQ"].l_um != fets["M3"].l_um:
        raise DesignError(f"{where}: MQ must have M3's length, so that its conductance tracks g_m3")
    sides = {}
    for name in ("C1", "C3"):
        entry = devices.get(name)
        if not isinstance(entry, dict) or entry.get("kind") != "mim":
            raise DesignError(f"{where}: devices.{name} must be an object of kind 'mim'")
        sides[name] = (_number(entry.get("w_um"), f"{where}: devices.{name}.w_um"),
                       _number(entry.get("l_um"), f"{where}: devices.{name}.l_um"))
    design = Design(cell=str(data["cell"]), ibias_ua=_number(data["ibias_ua"], f"{where}: ibias_ua"), fets=fets,
                    cc_w_um=0.0, cc_l_um=0.0, rz_l_um=0.0, rs1_l_um=None, rs2_l_um=None, source=path)
    return LowpassDesign(design, *sides["C1"], *sides["C3"])
