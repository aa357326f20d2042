"""The all-NMOS-II core's model from the device tables, without ngspice: what every cell on the core reads (the
follower, wicket_sizer.model.follower; the all-NMOS-II inductor, wicket_sizer.model.nmos2_inductor), each adding its
own elements around it.

The core (Section 2.8.1 of "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology",
Fig. 2-38): the pfet mirror MB0 to MB3 from IBIAS, the pair M1/M2 on v2 with M4 sinking I1 + I2 (the local loop), M3
sinking I3 at OUT, the pairs' tied-off dummies, and RS1, RS2 where drawn.

1. The device lookup (`Device`, `load_tables`). Each device's figures are those of the table's unit finger at its
VGS, VDS and VSB, scaled by W over the finger's width; its junctions (Cjd, Cjs) scale with their diffusions' areas
instead. The engine keeps to the grid's lengths: a device whose length is not one of them is refused (the lookup is
linear in L between lengths, which was 7 % off in gm at L = 1.2 um; design review finding DR-13). In VGS the current
is interpolated in its logarithm, so weak inversion is followed; gm, gds and gmbs as ratios to ID (then times ID),
the other quantities linearly. A point outside the grid in VDS (above its top) or VSB is refused; below the grid's
first VDS the current falls linearly to 0 at VDS = 0.

2. The DC operating point (`Core`). For a design point at one corner (process and temperature pick the tables; VDD
and the input voltage are given), the solver finds the node voltages IBIAS, v2, v3, v4 and OUT (M1's gate and SNS
tied to OUT: no element a cell adds carries DC current) from the branch currents: MB0's diode sets its gate from
IBIAS; MB1, MB2, MB3 mirror it at their own drain voltages; M1 and M2 share v2; M4 sinks I1 + I2; M3 sinks I3. The
nesting follows the circuit's own loops, one bracketed root a level, each residual monotone in its unknown: v4 from
I(MB1) = I(M1) and v3 from I(MB2) = I(M2), at a given v2 and OUT (the high-impedance nodes); v2 from
I(M4) = I(M1) + I(M2) (the local loop, Section 2.8.2 of the dissertation); OUT from I(M3) = I(MB3) (the main loop).

3. The nodal small-signal model of the core (`Nodal`, `stamp_devices`, `stamp_rs`, `stamp_wiring`): every
transistor's gm, gds, gmbs and its whole quasi-static capacitance matrix (BSIM4's transcapacitances, which are not
reciprocal: dQd/dVg is not dQg/dVd), both junctions, and RS1, RS2 when drawn, on the nets of wicket_sizer.netlist.NETS;
IBIAS is a node (MB0's diode and the mirrors' gates, fed by the ideal bias sink of the benches). A cell's module
builds a Nodal on its own nodes, stamps the core, then its own elements (the follower's CC, RZ and load; the
inductor's C1 and C3), and reads its own transfer or impedance. Every device quantity may be a numpy array: a batch
of operating points at once, the frequency axis after the batch. `wiring_f` adds the drawn cell's capacitances
between two nets (wicket_sizer.wiring), for extracted figures.

4. The components of Fig. 2-39 (Section 2.8.3) composed from each device's figures (`components`, the same for the
tables' figures and for ngspice's), as the project reads them:
- C_jd, a drain's junction capacitance, is the table's Cjd (BSIM4's capbd), not Cdb: ngspice's Cdb adds the
  intrinsic drain-body transcapacitance, which for MB3 (400 um x 4 um) is about 0.38 pF and is no capacitance the
  drain node charges; taking it put C1 0.4 pF high and the calculated bandwidth 30 % low at tt_27_3v3;
- the drain capacitance to AC ground of a device whose gate is an AC ground or a driven input (MB1, MB2, MB3, M2,
  M1) is C_jd + Cgd; M3's Cgd bridges v3 and OUT beside CC and RZ (the follower's cbridge);
- C4, the capacitance at v4 (Eq. 2.92), is Cgs4 + Cgd4 + C_jd1 + Cgd1 + C_jd(MB1) + Cgd(MB1).
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..corners import Corner
from ..design import Design, Fet, DesignError
from ..equations import follower as eq
from ..grid import TableError, table_name
from ..netlist import NETS, PAIR_DUMMIES, dummy_nets
from ..tables import OUT as TABLES, DeviceTable


# ---------------------------------------------------------------------------------------------------------------
# The device lookup and the DC operating point from the device tables


XTOL_V = 1e-10
SMALL = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "cjd", "vth", "vdsat", "cdg", "cdd", "cds", "csg", "csd", "css",
         "cjs")
# The capacitances that scale with W (the intrinsic ones with their overlaps); the junctions scale with their diffusion.
BY_WIDTH = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "isub", "gii_d", "gii_g")


def _bracket(axis: tuple[float, ...], x: float) -> tuple[int, float]:
    """The grid interval of x on a rising axis and the weight of its upper end (clipped to the axis). The solver's
    hot path: written out so that it does the arithmetic of min(max(...)) without the calls."""
    k = bisect.bisect_right(axis, x) - 1
    if k < 0:
        k = 0
    elif k > len(axis) - 2:
        k = len(axis) - 2
    lo = axis[k]
    t = (x - lo) / (axis[k + 1] - lo)
    if t < 0.0:
        t = 0.0
    elif t > 1.0:
        t = 1.0
    return k, t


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
        # The drain's current is the channel's ID and the impact-ionization current isub, which leaves through the
        # body: the DC solve reads their sum (interpolated in its logarithm, as ID alone was), the small-signal
        # figures the channel's share and isub's own slopes.
        self.log_id = np.log(np.maximum(self.q["id"] + self.q["isub"], 1e-30))
        self.log_isub = np.log(np.maximum(self.q["isub"], 1e-30))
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
        """Trilinear interpolation of arr (VSB, VDS, VGS) at the weights w: the four (VSB, VDS) corners in the order
        (a, b), (a, b + 1), (a + 1, b), (a + 1, b + 1), each linear in VGS, a corner of weight 0 left out."""
        (a, ta), (b, tb), (k, tk) = w
        ua, ub, uk = 1 - ta, 1 - tb, 1 - tk
        total = 0.0
        lo, hi = arr[a], arr[a + 1]
        wt = ua * ub
        if wt != 0:
            row = lo[b]
            total += wt * (uk * row[k] + tk * row[k + 1])
        wt = ua * tb
        if wt != 0:
            row = lo[b + 1]
            total += wt * (uk * row[k] + tk * row[k + 1])
        wt = ta * ub
        if wt != 0:
            row = hi[b]
            total += wt * (uk * row[k] + tk * row[k + 1])
        wt = ta * tb
        if wt != 0:
            row = hi[b + 1]
            total += wt * (uk * row[k] + tk * row[k + 1])
        return total

    def current_a(self, vgs: float, vds: float, vsb: float) -> float:
        """Drain current magnitude of the whole device. The solver's hot path: _weights and _value written out, the
        same checks in the same order and the same arithmetic."""
        if vds <= 0:
            return 0.0
        if not (math.isfinite(vgs) and math.isfinite(vds) and math.isfinite(vsb)):
            raise TableError(f"{self.fet.name}: VGS {vgs}, VDS {vds}, VSB {vsb} are not all finite")
        ax_b, ax_d, ax_g = self._vsb, self._vds, self._vgs
        if vsb < ax_b[0] - 1e-9 or vsb > ax_b[-1] + 1e-9:
            raise TableError(f"{self.fet.name}: VSB = {vsb:.4g} V is outside the table's "
                             f"{ax_b[0]:g} to {ax_b[-1]:g} V")
        if vds > ax_d[-1] + 1e-9:
            raise TableError(f"{self.fet.name}: VDS = {vds:.4g} V is above the table's {ax_d[-1]:g} V")
        if vgs > ax_g[-1] + 1e-9:
            raise TableError(f"{self.fet.name}: VGS = {vgs:.4g} V is above the table's {ax_g[-1]:g} V")
        a, ta = _bracket(ax_b, vsb)
        b, tb = _bracket(ax_d, vds if vds >= ax_d[0] else ax_d[0])
        k, tk = _bracket(ax_g, vgs if vgs >= 0.0 else 0.0)
        ua, ub, uk = 1 - ta, 1 - tb, 1 - tk
        arr = self._log_id
        lo, hi = arr[a], arr[a + 1]
        total = 0.0
        wt = ua * ub
        if wt != 0:
            row = lo[b]
            total += wt * (uk * row[k] + tk * row[k + 1])
        wt = ua * tb
        if wt != 0:
            row = lo[b + 1]
            total += wt * (uk * row[k] + tk * row[k + 1])
        wt = ta * ub
        if wt != 0:
            row = hi[b]
            total += wt * (uk * row[k] + tk * row[k + 1])
        wt = ta * tb
        if wt != 0:
            row = hi[b + 1]
            total += wt * (uk * row[k] + tk * row[k + 1])
        i = math.exp(total)
        if vgs < 0:  # below the grid's first VGS: decay at 40 mV a neper (only bracketing searches come here)
            i *= math.exp(vgs / 0.04)
        if vds < self._vds[0]:
            i *= vds / self._vds[0]
        return i * self.scale

    def _isub_unit(self, w, vgs: float, vds: float) -> tuple[float, float, float]:
        """(isub in A, d isub/dVDS and d isub/dVGS in S) of the unit finger: isub interpolated in its logarithm as
        the current is, its slopes from the logarithm's slope across the grid interval the point is in (VDS held
        at the grid's first point below it, VGS at 0 below the grid, as the current)."""
        (a, ta), (b, tb), (k, tk) = w
        arr = self.log_isub
        log_i = self._value(arr, w)
        at_b = self._value(arr, ((a, ta), (b, 0.0), (k, tk)))
        at_b1 = self._value(arr, ((a, ta), (b, 1.0), (k, tk)))
        at_k = self._value(arr, ((a, ta), (b, tb), (k, 0.0)))
        at_k1 = self._value(arr, ((a, ta), (b, tb), (k, 1.0)))
        i = math.exp(log_i)
        if vgs < 0:
            i *= math.exp(vgs / 0.04)
        if vds < self._vds[0]:
            i *= vds / self._vds[0]
        d_vds = i * (at_b1 - at_b) / (self._vds[b + 1] - self._vds[b])
        d_vgs = i * (at_k1 - at_k) / (self._vgs[k + 1] - self._vgs[k])
        return i, d_vds, d_vgs

    def small_signal(self, vgs: float, vds: float, vsb: float) -> dict[str, float]:
        """gm, gds, gmbs (S), Cgg, Cgs, Cgd, Cdb, Cjd, the drain's and source's rows of the capacitance matrix and
        Cjs (F), Vth, VDSsat (V) and ID (A) of the whole device (the drain's current: the channel's and isub);
        isub (A), the impact-ionization current from the drain to the body, and its slopes gii_d (in VDS) and
        gii_g (in VGS), S."""
        w = self._weights(vgs, vds, vsb)
        got = {key: self._value(self.q[key], w) for key in SMALL}
        isub_unit, gii_d, gii_g = self._isub_unit(w, vgs, vds) if vds > 0 else (0.0, 0.0, 0.0)
        id_unit = self.current_a(vgs, vds, vsb) / self.scale - isub_unit   # the channel's share
        for key, ratio in self.per_id.items():
            got[key] = self._value(ratio, w) * id_unit
        got.update(isub=isub_unit, gii_d=gii_d, gii_g=gii_g)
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


# The matched pairs' tied-off dummies (wicket_sizer.netlist.PAIR_DUMMIES): drain gate source body of each.
# Both on the end device's drain, as every design point the engine draws has them (equal finger counts).
DUMMY_NETS = {name: dummy_nets(NETS[end].split()[0], tie, outer) for name, (end, _, tie, outer) in PAIR_DUMMIES.items()}


def _outer_on_drain(name: str) -> bool:
    return PAIR_DUMMIES[name][3] == "drain"


def dummy_fets(design: Design) -> dict[str, Fet]:
    """The matched pairs' dummies as the schematic draws them: two fingers of the end device's finger."""
    out = {}
    for name, (end, _other, _tie, _outer) in PAIR_DUMMIES.items():
        f = design.fets[end]
        out[name] = Fet(name, f.kind, round(2 * f.finger_w_um, 6), f.l_um, 2)
    return out


class Core:
    """The core of a design point at one corner: the DC solve and the small-signal figures at an input voltage, M1's
    gate and SNS tied to OUT (the follower's benches, the inductor's port, the lowpass's own joint). With dummies
    (the follower's cell), the matched pairs' dummies are solved too: off, their drain on the end finger's drain, with
    no drain junction of their own (that diffusion is the end finger's). A dummy whose outer side is on the tie has
    VGS = 0 and no source junction that counts (source and body on one net); one whose outer side is on the shared
    drain (the nfets', wicket_sizer.netlist.PAIR_DUMMIES) has VDS = 0 and its outer side's junction on that drain."""

    def __init__(self, design: Design, c: Corner, tables: dict[str, DeviceTable] | None = None,
                 rs_ohm: tuple[float, float] | None = None, dummies: bool = True):
        self.design, self.corner = design, c
        tables = tables or load_tables(c)
        self.dev = {name: Device(f, tables[f.kind]) for name, f in design.fets.items()}
        self.dummies = {}
        if dummies:
            for name, f in dummy_fets(design).items():
                self.dummies[name] = Device(f, tables[f.kind])
                self.dummies[name].junction_scale = 0.0
                if not _outer_on_drain(name):
                    self.dummies[name].source_junction_scale = 0.0
        if (design.rs1_l_um is None) != (rs_ohm is None):
            raise DesignError("RS1 and RS2 need their resistances (rs_ohm) when the design point has them, and only then")
        self.rs1_ohm, self.rs2_ohm = rs_ohm if rs_ohm else (0.0, 0.0)
        self.vdd = c.vdd_v
        self.ibias_a = design.ibias_ua * 1e-6
        mb0 = self.dev["MB0"]
        if mb0.current_a(self.vdd, self.vdd, 0.0) < self.ibias_a:
            raise DesignError(f"{c.name}: MB0 can't carry IBIAS = {design.ibias_ua:g} uA even with its gate at 0 V")
        self.vsg_b = brentq(lambda x: mb0.current_a(x, x, 0.0) - self.ibias_a, 1e-3, self.vdd, xtol=XTOL_V)
        self._kept_inner: dict = {}
        self._kept_v2: dict = {}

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
        """v4 and v3 at given v2 and OUT, with I1 and I2. Kept by its arguments for the Follower's life: the nested
        searches come back to the same points (a search's ends, the root read again), and a value kept is the
        value computed, bit for bit."""
        key = (vin, v2, vout)
        got = self._kept_inner.get(key)
        if got is not None:
            return got
        m1, m2 = self.dev["M1"], self.dev["M2"]
        v4 = brentq(lambda v: m1.current_a(vout - v2, v - v2, v2) - self._mirror("MB1", v), v2, self.vdd, xtol=XTOL_V)
        v3 = brentq(lambda v: m2.current_a(vin - v2, v - v2, v2) - self._mirror("MB2", v), v2, self.vdd, xtol=XTOL_V)
        got = (v4, v3, self._mirror("MB1", v4), self._mirror("MB2", v3))
        self._kept_inner[key] = got
        return got

    def _v2(self, vin: float, vout: float) -> float:
        """v2 at given Vin and OUT (kept as _inner's values are; a search that fails is not kept)."""
        key = (vin, vout)
        got = self._kept_v2.get(key)
        if got is not None:
            return got
        top = min(max(vin, vout), self.dev["M1"].vsb_v[-1])

        def residual(v2):
            v4, v3, i1, i2 = self._inner(vin, v2, vout)
            return self._sink("M4", v4, v2, self.rs1_ohm)[0] - (i1 + i2)
        if residual(top) < 0:
            raise TableError(f"{self.corner.name}: no v2 at or below {top:.3g} V balances M4 against I1 + I2 "
                             f"(Vin {vin:g} V); v2 is past the table's VSB")
        got = brentq(residual, 1e-6, top, xtol=XTOL_V)
        self._kept_v2[key] = got
        return got

    def solve(self, vin_v: float) -> OperatingPoint:
        """The DC operating point at an input voltage, SNS tied to OUT."""
        def residual(vout):
            try:
                v2 = self._v2(vin_v, vout)
                v4, v3, i1, i2 = self._inner(vin_v, v2, vout)
                return self._sink("M3", v3, vout, self.rs2_ohm)[0] - self._mirror("MB3", vout)
            except TableError:
                # No v2 inside the table, or (with RS2) M3's source past the table's VSB: far above Vin, M3's side
                # wins (the sign of a too-high OUT); far below, MB3's. Only the bracket's ends come here; the root
                # found is checked below.
                return 1.0 if vout > vin_v else -1.0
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
        for name, dev in self.dummies.items():
            v_d = nodes[DUMMY_NETS[name].split()[0]]
            v_db = v_d if dev.fet.kind == "nfet" else self.vdd - v_d   # the drain against the body, a magnitude
            if _outer_on_drain(name):
                # Drain and source on one net, gate and body on the tie: no current, VDS = 0 and VSB = v_db. The
                # gate sits at the body, VGS = -v_db, below the tables' first VGS, whose 0 V the lookup reads in
                # its place (off either way); VSB is held to the tables' last (2 V) where v_db passes it.
                vsb = min(v_db, float(dev.vsb_v[-1]))
                devices[name] = dev.small_signal(-vsb, 0.0, vsb)
            else:
                devices[name] = dev.small_signal(0.0, v_db, 0.0)
        return OperatingPoint(self.corner.name, self.vdd, vin_v, nodes,
                              {"IBIAS": self.ibias_a, "I1": i1, "I2": i2, "I3": i3, "I4": i4}, devices)


# ---------------------------------------------------------------------------------------------------------------
# The nodal small-signal model of the core


GROUND = ("VDD", "VSS", "0")


class ModelError(ValueError):
    """A figure the model can't give: the message says which and why."""


NEEDED = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cjd", "cjs")


def _check(dev: dict, has_rs: bool) -> None:
    """Every device the model stamps has every quantity it reads, each finite: else ModelError names it."""
    for name, terms in _nets(has_rs).items():
        if all(t in GROUND for t in terms) or (name in DUMMY_NETS and name not in dev):
            continue
        check_fet(name, dev.get(name))


def check_fet(name: str, q) -> None:
    """One device's figures hold every quantity the stamp reads, each finite: else ModelError names it."""
    if not isinstance(q, dict):
        raise ModelError(f"no figures of {name}")
    for key in NEEDED:
        if key not in q:
            raise ModelError(f"{name} has no {key}")
        if not np.all(np.isfinite(np.asarray(q[key], dtype=float))):
            raise ModelError(f"{name}'s {key} is not finite")


def _nets(has_rs: bool) -> dict[str, tuple[str, ...]]:
    """Each device's drain, gate, source and body: the cell's transistors, then the pairs' dummies (stamped where
    the figures hold them)."""
    return {n: tuple(v.format(s4="s4" if has_rs else "VSS", s3="s3" if has_rs else "VSS").split())
            for n, v in {**NETS, **DUMMY_NETS}.items()}


class Nodal:
    """A nodal admittance matrix of shape batch + (frequencies, nodes, nodes), built element by element. merge maps a
    net onto another (SNS onto OUT); a net neither in nodes nor merged is an AC ground."""

    def __init__(self, nodes: list[str], merge: dict[str, str], shape: tuple, n_freq: int):
        self.idx = {n: k for k, n in enumerate(nodes)}
        for a, b in merge.items():
            self.idx[a] = self.idx[b]
        self.y = np.zeros(tuple(shape) + (n_freq, len(nodes), len(nodes)), dtype=complex)

    def admit(self, a: str, b: str, v) -> None:
        """An admittance v between nets a and b."""
        ia, ib = self.idx.get(a), self.idx.get(b)
        y = self.y
        if ia is not None:
            y[..., ia, ia] += v
        if ib is not None:
            y[..., ib, ib] += v
        if ia is not None and ib is not None:
            y[..., ia, ib] -= v
            y[..., ib, ia] -= v

    def entry(self, row: str, col: str, v) -> None:
        """v * V(col) added to the current leaving node row."""
        ir, ic = self.idx.get(row), self.idx.get(col)
        if ir is not None and ic is not None:
            self.y[..., ir, ic] += v

    def widen(self, shape: tuple) -> None:
        """The matrix broadcast to a wider batch: elements stamped after it may carry batch axes the devices lack
        (the stage-2 grid's CC and RZ), and each entry stays the same sum in the same order."""
        own = self.y.shape[:-3]
        if tuple(own) != tuple(shape):
            self.y = np.array(np.broadcast_to(self.y, tuple(shape) + self.y.shape[len(own):]))


def val(x):
    """A batch value against the frequency axis."""
    return np.asarray(x, dtype=float)[..., None]


def device_shape(dev: dict) -> tuple:
    """The batch shape of the devices' figures."""
    return np.broadcast_shapes(*(np.shape(v) for d in dev.values() for v in d.values()))


def check_positive(name: str, x) -> None:
    """An element value given to the model must be finite and greater than 0: else ModelError names it."""
    if not (np.all(np.isfinite(np.asarray(x, dtype=float))) and np.all(np.asarray(x, dtype=float) > 0)):
        raise ModelError(f"{name} must be finite and greater than 0")


def stamp_fet(nodal: Nodal, q: dict, nets: tuple[str, str, str, str], s: np.ndarray) -> None:
    """One transistor on its drain, gate, source and body nets: gm, gds, gmbs, the whole capacitance matrix and both
    junctions (a cell's own devices, such as the lowpass's Q-setting loss, are stamped by this too)."""
    d, g, src, b = nets
    # Drain current gm Vgs + gds Vds + gmbs Vbs, leaving the drain and entering the source.
    for node, sign in ((d, 1.0), (src, -1.0)):
        for ctl, coef in ((g, val(q["gm"])), (d, val(q["gds"])), (b, val(q["gmbs"])),
                          (src, -val(q["gm"]) - val(q["gds"]) - val(q["gmbs"]))):
            nodal.entry(node, ctl, sign * coef)
    # The capacitance matrix, rows and columns g, d, s, b: C_xy = dQx/dVy; each row sums to 0 over its columns
    # and each column over its rows (charge conservation), which gives the body's row and column.
    rows = [[val(q["cgg"]), -val(q["cgd"]), -val(q["cgs"])],
            [val(q["cdg"]), val(q["cdd"]), val(q["cds"])],
            [val(q["csg"]), val(q["csd"]), val(q["css"])]]
    rows = [r + [-(r[0] + r[1] + r[2])] for r in rows]
    rows.append([-(rows[0][k] + rows[1][k] + rows[2][k]) for k in range(4)])
    terms = (g, d, src, b)
    for i, ti in enumerate(terms):
        for j, tj in enumerate(terms):
            nodal.entry(ti, tj, s * rows[i][j])
    nodal.admit(d, b, s * val(q["cjd"]))
    nodal.admit(src, b, s * val(q["cjs"]))
    if "gii_d" in q:
        # The impact-ionization current from the drain to the body, gii_g Vgs + gii_d Vds (the tables' slopes of
        # isub; ngspice's own figures carry none, and without them the stamp is the channel's alone).
        for node, sign in ((d, 1.0), (b, -1.0)):
            for ctl, coef in ((g, val(q["gii_g"])), (d, val(q["gii_d"])), (src, -val(q["gii_g"]) - val(q["gii_d"]))):
                nodal.entry(node, ctl, sign * coef)


def stamp_devices(nodal: Nodal, dev: dict, s: np.ndarray, has_rs: bool) -> None:
    """Every transistor of the core and the pairs' dummies (where the figures hold them), each by stamp_fet."""
    _check(dev, has_rs)
    for name, nets in _nets(has_rs).items():
        if all(t in GROUND for t in nets) or (name in DUMMY_NETS and name not in dev):
            continue
        stamp_fet(nodal, dev[name], nets, s)


def stamp_rs(nodal: Nodal, rs_ohm) -> None:
    """RS1 (s4 to VSS) and RS2 (s3 to VSS), where drawn: rs_ohm = (RS1, RS2) or None."""
    if rs_ohm is not None:
        nodal.admit("s4", "VSS", 1.0 / val(rs_ohm[0]))
        nodal.admit("s3", "VSS", 1.0 / val(rs_ohm[1]))


def stamp_wiring(nodal: Nodal, s: np.ndarray, wiring_f) -> None:
    """The drawn cell's capacitances between two nets, {(net, net): F} (wicket_sizer.wiring; "0" is ground)."""
    for (a, b), c_f in (wiring_f or {}).items():
        if not (math.isfinite(c_f) and c_f >= 0):
            raise ModelError(f"the wiring's capacitance {a}-{b} must be finite and not negative, not {c_f!r}")
        nodal.admit(a, b, s * c_f)


def nearest_pair(p: np.ndarray, omega_guess: float) -> tuple[float, float]:
    """(omega_R, Q_R) of the complex pole of p (upper half-plane) nearest omega_guess in log frequency; the first
    of two equally near. ModelError where p holds no complex pole."""
    p = np.asarray(p, dtype=complex)
    pairs = p[(p.imag > 1e-6 * np.abs(p))]
    if pairs.size == 0:
        raise ModelError("the model has no complex pole pair: no resonance")
    k = int(np.argmin(np.abs(np.log(np.abs(pairs) / omega_guess))))
    pole = pairs[k]
    w = float(abs(pole))
    return w, w / (-2.0 * float(pole.real)) if pole.real != 0 else math.inf


# ---------------------------------------------------------------------------------------------------------------
# Fig. 2-39's components of one operating point


def components(dev: dict[str, dict[str, float]], cl_f: float, rs2_ohm: float = 0.0) -> dict[str, float]:
    """g'm3, g3, C3, C1, g1, C4 and cbridge from each device's gm, gds, Cgs, Cgd, Cdb (Section 2.8.3, Eqs. 2.94 to
    2.98; C4 of Eq. 2.92 and cbridge as part 3 of the module's docstring reads them)."""
    cjd = {n: dev[n]["cjd"] + dev[n]["cgd"] for n in ("MB1", "MB2", "MB3", "M1", "M2")}
    m3 = dev["M3"]
    return {
        "gm3p_s": eq.eq_2_94_gm3_eff_s(m3["gm"], rs2_ohm),
        "g3_s": eq.eq_2_95_g3_s(dev["MB2"]["gds"]),
        "c3_f": eq.eq_2_97_c3_f(cjd["MB2"], cjd["M2"], m3["cgs"], rs2_ohm, m3["gm"]),
        "c1_f": eq.eq_2_98_c1_f(cl_f, m3["cjd"], cjd["MB3"]),
        "g1_s": eq.eq_2_98_g1_s(dev["MB3"]["gds"], rs2_ohm, m3["gm"], m3["gds"]),
        "c4_f": dev["M4"]["cgs"] + dev["M4"]["cgd"] + cjd["M1"] + cjd["MB1"],
        "cbridge_f": m3["cgd"],
    }
