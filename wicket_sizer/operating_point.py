"""The follower's DC operating point and small-signal figures from the device tables, without ngspice.

For a design point at one corner (process and temperature pick the tables; VDD and the input voltage are given), the
solver finds the node voltages IBIAS, v2, v3, v4 and OUT (SNS tied to OUT, as every bench ties it) from the branch
currents: MB0's diode sets its gate from IBIAS; MB1, MB2, MB3 mirror it at their own drain voltages; M1 and M2 share
v2; M4 sinks I1 + I2; M3 sinks I3. The nesting follows the circuit's own loops, one bracketed root a level, each
residual monotone in its unknown: v4 from I(MB1) = I(M1) and v3 from I(MB2) = I(M2), at a given v2 and OUT (the
high-impedance nodes); v2 from I(M4) = I(M1) + I(M2) (the local loop, Section 2.8.2 of the dissertation); OUT from
I(M3) = I(MB3) (the main loop). Each device's figures are those of the table's unit finger at its VGS, VDS and VSB,
scaled by W over the finger's width; its junctions (Cjd, Cjs) scale with their diffusions' areas instead. The
engine keeps to the grid's lengths: a device whose length is not one of them is refused (the lookup is linear in L
between lengths, which was 7 % off in gm at L = 1.2 um; design review finding DR-13). In VGS the current is
interpolated in its logarithm, so weak inversion is followed; gm, gds and gmbs as ratios to ID (then times ID), the
other quantities linearly. A point outside the grid in VDS (above its top) or VSB is refused; below the grid's first
VDS the current falls linearly to 0 at VDS = 0.
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .corners import Corner
from .design import Design, Fet, DesignError
from .grid import TableError, table_name
from .tables import OUT as TABLES, DeviceTable

XTOL_V = 1e-10
SMALL = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "cjd", "vth", "vdsat", "cdg", "cdd", "cds", "csg", "csd", "css",
         "cjs")
# The capacitances that scale with W (the intrinsic ones with their overlaps); the junctions scale with their diffusion.
BY_WIDTH = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css")


def _bracket(axis: tuple[float, ...], x: float) -> tuple[int, float]:
    """The grid interval of x on a rising axis and the weight of its upper end (clipped to the axis)."""
    k = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    t = (x - axis[k]) / (axis[k + 1] - axis[k])
    return k, min(max(t, 0.0), 1.0)


class Device:
    """One transistor of the design point, looked up in its table at its own length."""

    def __init__(self, fet: Fet, table: DeviceTable):
        self.fet, self.table = fet, table
        hits = np.flatnonzero(np.abs(table.l_um - fet.l_um) < 1e-6)
        if hits.size != 1:
            raise TableError(f"{fet.name}: L = {fet.l_um:g} um is not a length of the table grid "
                             f"({', '.join(f'{v:g}' for v in table.l_um)} um); the engine keeps to grid lengths")
        i = int(hits[0])
        self.q = {key: table.q[key][i] for key in table.q}  # each (VSB, VDS, VGS)
        self.log_id = np.log(np.maximum(self.q["id"], 1e-30))
        self._log_id = self.log_id.astype(float).tolist()  # nested lists of Python floats: the solver's hot path
        # gm, gds and gmbs follow the current nearly in proportion: interpolated as ratios to ID, then times ID.
        self.per_id = {key: self.q[key] / np.maximum(self.q["id"], 1e-30) for key in ("gm", "gds", "gmbs")}
        self.scale = fet.w_um / table.finger_w_um
        unit = Fet("unit", fet.kind, table.finger_w_um, fet.l_um, 1)
        self.junction_scale = fet.junctions()["ad"] / unit.junctions()["ad"]
        self.source_junction_scale = fet.junctions()["as"] / unit.junctions()["as"]
        self.vgs_v, self.vds_v, self.vsb_v = table.vgs_v, table.vds_v, table.vsb_v
        self._vgs, self._vds, self._vsb = (tuple(float(v) for v in a) for a in (self.vgs_v, self.vds_v, self.vsb_v))

    def _weights(self, vgs: float, vds: float, vsb: float):
        if not (math.isfinite(vgs) and math.isfinite(vds) and math.isfinite(vsb)):
            raise TableError(f"{self.fet.name}: VGS {vgs}, VDS {vds}, VSB {vsb} are not all finite")
        if vsb < self._vsb[0] - 1e-9 or vsb > self._vsb[-1] + 1e-9:
            raise TableError(f"{self.fet.name}: VSB = {vsb:.4g} V is outside the table's "
                             f"{self._vsb[0]:g} to {self._vsb[-1]:g} V")
        if vds > self._vds[-1] + 1e-9:
            raise TableError(f"{self.fet.name}: VDS = {vds:.4g} V is above the table's {self._vds[-1]:g} V")
        if vgs > self._vgs[-1] + 1e-9:
            raise TableError(f"{self.fet.name}: VGS = {vgs:.4g} V is above the table's {self._vgs[-1]:g} V")

        return _bracket(self._vsb, vsb), _bracket(self._vds, max(vds, self._vds[0])), _bracket(self._vgs, max(vgs, 0.0))

    def _value(self, arr: np.ndarray, w, log: bool = False) -> float:
        (a, ta), (b, tb), (k, tk) = w
        total = 0.0
        for ai, wa in ((a, 1 - ta), (a + 1, ta)):
            for bi, wb in ((b, 1 - tb), (b + 1, tb)):
                if wa * wb == 0:
                    continue
                row = arr[ai][bi]
                total += wa * wb * ((1 - tk) * row[k] + tk * row[k + 1])
        return total

    def current_a(self, vgs: float, vds: float, vsb: float) -> float:
        """Drain current magnitude of the whole device."""
        if vds <= 0:
            return 0.0
        w = self._weights(vgs, vds, vsb)
        i = math.exp(self._value(self._log_id, w))
        if vgs < 0:  # below the grid's first VGS: decay at 40 mV a neper (only bracketing searches come here)
            i *= math.exp(vgs / 0.04)
        if vds < self._vds[0]:
            i *= vds / self._vds[0]
        return i * self.scale

    def small_signal(self, vgs: float, vds: float, vsb: float) -> dict[str, float]:
        """gm, gds, gmbs (S), Cgg, Cgs, Cgd, Cdb, Cjd, the drain's and source's rows of the capacitance matrix and
        Cjs (F), Vth, VDSsat (V) and ID (A) of the whole device."""
        w = self._weights(vgs, vds, vsb)
        got = {key: self._value(self.q[key], w) for key in SMALL}
        id_unit = self.current_a(vgs, vds, vsb) / self.scale
        for key, ratio in self.per_id.items():
            got[key] = self._value(ratio, w) * id_unit
        for key in BY_WIDTH:
            got[key] *= self.scale
        got["cjs"] *= self.source_junction_scale
        cjd_unit = got["cjd"]
        got["cjd"] = cjd_unit * self.junction_scale
        got["cdb"] = (got["cdb"] - cjd_unit) * self.scale + got["cjd"]
        got["id"] = self.current_a(vgs, vds, vsb)
        got.update(vgs=vgs, vds=vds, vsb=vsb)
        return got


TABLES_FOLDER = TABLES  # where load_tables looks by default; `wicket-sizer size --tables` moves it


def load_tables(c: Corner, folder: Path | None = None) -> dict[str, DeviceTable]:
    folder = TABLES_FOLDER if folder is None else folder
    temp = int(round(c.temp_c))
    if abs(temp - c.temp_c) > 1e-9:
        raise TableError(f"corner {c.name}: temperature {c.temp_c} C has no table (tables are at whole degrees)")
    return {kind: DeviceTable(Path(folder) / f"{table_name(kind, c.process, temp)}.npz") for kind in ("nfet", "pfet")}


@dataclass
class OperatingPoint:
    corner: str
    vdd_v: float
    vin_v: float
    nodes_v: dict[str, float]
    currents_a: dict[str, float]
    devices: dict[str, dict[str, float]] = field(default_factory=dict)

    @property
    def idd_a(self) -> float:
        """Current drawn from VDD: MB0's (the bias sink's) and the three mirror outputs."""
        return sum(self.currents_a[k] for k in ("IBIAS", "I1", "I2", "I3"))


class Follower:
    """The design point at one corner: the DC solve and the small-signal figures at an input voltage."""

    def __init__(self, design: Design, c: Corner, tables: dict[str, DeviceTable] | None = None,
                 rs_ohm: tuple[float, float] | None = None):
        self.design, self.corner = design, c
        tables = tables or load_tables(c)
        self.dev = {name: Device(f, tables[f.kind]) for name, f in design.fets.items()}
        if (design.rs1_l_um is None) != (rs_ohm is None):
            raise DesignError("RS1 and RS2 need their resistances (rs_ohm) when the design point has them, and only then")
        self.rs1_ohm, self.rs2_ohm = rs_ohm if rs_ohm else (0.0, 0.0)
        self.vdd = c.vdd_v
        self.ibias_a = design.ibias_ua * 1e-6
        mb0 = self.dev["MB0"]
        if mb0.current_a(self.vdd, self.vdd, 0.0) < self.ibias_a:
            raise DesignError(f"{c.name}: MB0 can't carry IBIAS = {design.ibias_ua:g} uA even with its gate at 0 V")
        self.vsg_b = brentq(lambda x: mb0.current_a(x, x, 0.0) - self.ibias_a, 1e-3, self.vdd, xtol=XTOL_V)

    def _mirror(self, name: str, v_drain: float) -> float:
        return self.dev[name].current_a(self.vsg_b, self.vdd - v_drain, 0.0)

    def _sink(self, name: str, vg: float, vd: float, rs_ohm: float) -> tuple[float, float]:
        """(current, source voltage) of an nfet whose source goes to VSS through rs_ohm (body at VSS)."""
        dev = self.dev[name]
        if rs_ohm == 0:
            return dev.current_a(vg, vd, 0.0), 0.0
        vs = brentq(lambda s: s - rs_ohm * dev.current_a(vg - s, vd - s, s), 0.0, max(vd, 0.0) + 1e-12, xtol=XTOL_V)
        return vs / rs_ohm, vs

    def _inner(self, vin: float, v2: float, vout: float) -> tuple[float, float, float, float]:
        """v4 and v3 at given v2 and OUT, with I1 and I2."""
        m1, m2 = self.dev["M1"], self.dev["M2"]
        v4 = brentq(lambda v: m1.current_a(vout - v2, v - v2, v2) - self._mirror("MB1", v), v2, self.vdd, xtol=XTOL_V)
        v3 = brentq(lambda v: m2.current_a(vin - v2, v - v2, v2) - self._mirror("MB2", v), v2, self.vdd, xtol=XTOL_V)
        return v4, v3, self._mirror("MB1", v4), self._mirror("MB2", v3)

    def _v2(self, vin: float, vout: float) -> float:
        top = min(max(vin, vout), self.dev["M1"].vsb_v[-1])

        def residual(v2):
            v4, v3, i1, i2 = self._inner(vin, v2, vout)
            return self._sink("M4", v4, v2, self.rs1_ohm)[0] - (i1 + i2)
        if residual(top) < 0:
            raise TableError(f"{self.corner.name}: no v2 at or below {top:.3g} V balances M4 against I1 + I2 "
                             f"(Vin {vin:g} V); v2 is past the table's VSB")
        return brentq(residual, 1e-6, top, xtol=XTOL_V)

    def solve(self, vin_v: float) -> OperatingPoint:
        """The DC operating point at an input voltage, SNS tied to OUT."""
        def residual(vout):
            try:
                v2 = self._v2(vin_v, vout)
            except TableError:
                # No v2 inside the table: far above Vin, M3's side wins (the sign of a too-high OUT); far below,
                # MB3's. Only the bracket's ends come here; the root found is checked below.
                return 1.0 if vout > vin_v else -1.0
            v4, v3, i1, i2 = self._inner(vin_v, v2, vout)
            return self._sink("M3", v3, vout, self.rs2_ohm)[0] - self._mirror("MB3", vout)
        lo, hi = 1e-3, self.vdd - 1e-3
        try:
            vout = brentq(residual, lo, hi, xtol=XTOL_V)
        except ValueError:
            raise TableError(f"{self.corner.name}: no output voltage between {lo} and {hi} V balances M3 against "
                             f"MB3 at Vin = {vin_v:g} V") from None
        left = residual(vout)
        if abs(left) > 1e-3 * self._mirror("MB3", vout):
            raise TableError(f"{self.corner.name}: the solve at Vin = {vin_v:g} V ended {left:.3g} A off balance at "
                             f"OUT = {vout:.4g} V (the table's bound, not a root)")
        v2 = self._v2(vin_v, vout)
        v4, v3, i1, i2 = self._inner(vin_v, v2, vout)
        i4, vs4 = self._sink("M4", v4, v2, self.rs1_ohm)
        i3, vs3 = self._sink("M3", v3, vout, self.rs2_ohm)
        vb = self.vdd - self.vsg_b
        nodes = {"IBIAS": vb, "v2": v2, "v3": v3, "v4": v4, "OUT": vout, "s4": vs4, "s3": vs3}
        # (VGS, VDS, VSB) of each device; the pfets' as magnitudes.
        bias = {"MB0": (self.vsg_b, self.vsg_b, 0.0), "MB1": (self.vsg_b, self.vdd - v4, 0.0),
                "MB2": (self.vsg_b, self.vdd - v3, 0.0), "MB3": (self.vsg_b, self.vdd - vout, 0.0),
                "M1": (vout - v2, v4 - v2, v2), "M2": (vin_v - v2, v3 - v2, v2),
                "M4": (v4 - vs4, v2 - vs4, vs4), "M3": (v3 - vs3, vout - vs3, vs3)}
        devices = {name: self.dev[name].small_signal(*b) for name, b in bias.items()}
        return OperatingPoint(self.corner.name, self.vdd, vin_v, nodes,
                              {"IBIAS": self.ibias_a, "I1": i1, "I2": i2, "I3": i3, "I4": i4}, devices)
