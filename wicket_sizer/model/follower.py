"""The follower's model from the device tables, without ngspice: what the sizing engine and the table's calculated
column both read.

1. The DC operating point. For a design point at one corner (process and temperature pick the tables; VDD and the
input voltage are given), the solver finds the node voltages IBIAS, v2, v3, v4 and OUT (SNS tied to OUT, as every
bench ties it) from the branch currents: MB0's diode sets its gate from IBIAS; MB1, MB2, MB3 mirror it at their own
drain voltages; M1 and M2 share v2; M4 sinks I1 + I2; M3 sinks I3. The nesting follows the circuit's own loops, one
bracketed root a level, each residual monotone in its unknown: v4 from I(MB1) = I(M1) and v3 from I(MB2) = I(M2),
at a given v2 and OUT (the high-impedance nodes); v2 from I(M4) = I(M1) + I(M2) (the local loop, Section 2.8.2 of
the dissertation); OUT from I(M3) = I(MB3) (the main loop). Each device's figures are those of the table's unit
finger at its VGS, VDS and VSB, scaled by W over the finger's width; its junctions (Cjd, Cjs) scale with their
diffusions' areas instead. The engine keeps to the grid's lengths: a device whose length is not one of them is
refused (the lookup is linear in L between lengths, which was 7 % off in gm at L = 1.2 um; design review finding
DR-13). In VGS the current is interpolated in its logarithm, so weak inversion is followed; gm, gds and gmbs as
ratios to ID (then times ID), the other quantities linearly. A point outside the grid in VDS (above its top) or VSB
is refused; below the grid's first VDS the current falls linearly to 0 at VDS = 0.

2. The small-signal model of the whole cell: nodal analysis, every device in full. Not the dissertation's
equations: Section 2.8.3 of "Design of Radio-Frequency Filters and Oscillators in Deep-Submicron CMOS Technology"
(Eqs. 2.91 to 2.100) and the project's CC-RZ extension of Eq. 2.99 (wicket_sizer.equations.follower) keep a few
elements a node. This model keeps every transistor's gm, gds, gmbs and its whole quasi-static capacitance matrix
(BSIM4's transcapacitances, which are not reciprocal: dQd/dVg is not dQg/dVd), both junctions, CC and RZ (and RS1,
RS2 when drawn), and the load. The transistors sit on the nets of wicket_sizer.netlist.NETS; IBIAS is a node (MB0's
diode and the mirrors' gates, fed by the ideal bias sink of the benches). AC grounds: VDD, VSS and, for the loop,
IN. Two figures, each on any batch of operating points at once (every device quantity, cl_f, cc_f and rz_ohm may be
a numpy array; they broadcast together, and the frequency axis comes last):
- `closed_loop`: Vout/Vin with SNS tied to OUT, as the ac bench measures it;
- `return_ratio`: the main loop's return ratio at SNS by Tian's method, as the loop bench measures it: a 0 V
  source from OUT to SNS and a current injected into OUT, two solves, T = (Tv Ti - 1)/(Tv + Ti + 2).
`wiring_f` adds the drawn cell's capacitances between two nets (wicket_sizer.wiring), for extracted figures.
At ss_m40_5v5, with ngspice's own device figures of the design point of commit 78a01be, a model of two-terminal
capacitors (Cgs, Cgd, Cgb) read the margin 56.9 degrees where the loop probe read 49.0 on the schematic, and the
whole capacitance matrix with IBIAS at AC ground 47.4; tests/test_small_signal.py holds this one to the probe.

3. Figures of one operating point: the components of Fig. 2-39 (Section 2.8.3) composed from each device's figures
(`components`, the same for the table's two columns, from ngspice's figures for the simulated one); the Vgs shifts
of Eqs. 2.84 and 2.85 and the gain deviation of Eqs. 2.84 to 2.88 (`shifts`); the window's edges by walking the
table solve (`walk_edges`); and the offset (`predict_offset`): Pelgrom's law with the kit's coefficients
(wicket_sizer.mismatch) and the sized areas, plus the systematic part: Vout - Vin of the table solve of the
devices as drawn (Eq. 2.88's form of the matched design is kept beside it). Each device's VT
error, held at its current by the loops, reaches Vout - Vin (= Vgs1 - Vgs2, SNS tied to OUT) as:
- M1, M2: directly (gain 1);
- MB1, MB2: as a current error gm_MB dVT, which M1 (M2) turns into gm_MB/gm1 dVT;
- M4 (M3): as a shift of v4 (v3), which moves M1's (M2's) drain and MB1's (MB2's) VSD, so
  (gds1 + gds_MB1)/gm1 dVT (Eq. 2.84's -gds/gm for M1 and the mirror's channel-length modulation, as Eq. 2.88);
- MB3: as a current error of M3, gm_MB3/gm3 dVT at v3, then as M3's own;
- MB0: moves I1 and I2 together, which first order leaves Vgs1 - Vgs2 alone: left out.
The sigmas add in power. Eq. 2.88's form of the systematic part, Vout - Vin = (V4 - V3)(k1 - gds_MB1/gm1),
k1 = -gds1/gm1, holds for matched devices only: a mirror drawn unequal (the fault mb2_weak's MB2 at two thirds
of MB1) gave it 0.5 mV where the solve of the drawn devices gave 30.6 mV at ss_125_5v5 (`signoff run` measured
35.96 mV for |mean| + 3 sigma there). The specification judges |mean| + 3 sigma; the prediction is
|systematic| + 3 sigma.
The project's readings of the components:
- C_jd, a drain's junction capacitance, is the table's Cjd (BSIM4's capbd), not Cdb: ngspice's Cdb adds the
  intrinsic drain-body transcapacitance, which for MB3 (400 um x 4 um) is about 0.38 pF and is no capacitance the
  drain node charges; taking it put C1 0.4 pF high and the calculated bandwidth 30 % low at tt_27_3v3;
- the drain capacitance to AC ground of a device whose gate is an AC ground or a driven input (MB1, MB2, MB3, M2,
  M1) is C_jd + Cgd; M3's Cgd bridges v3 and OUT beside CC and RZ (the extension's cbridge);
- C4, the capacitance at v4 (Eq. 2.92), is Cgs4 + Cgd4 + C_jd1 + Cgd1 + C_jd(MB1) + Cgd(MB1).
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import measure, mismatch
from ..corners import Corner
from ..design import Design, Fet, DesignError
from ..equations import follower as eq
from ..grid import TableError, table_name
from ..netlist import NETS, PAIR_DUMMIES, dummy_nets
from ..netlist import WINDOW_SWEEP_V as SWEEP_V  # the window bench's sweep grid: the edge walk keeps to its points
from ..tables import OUT as TABLES, DeviceTable


# ---------------------------------------------------------------------------------------------------------------
# The DC operating point from the device tables


XTOL_V = 1e-10
SMALL = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "cjd", "vth", "vdsat", "cdg", "cdd", "cds", "csg", "csd", "css",
         "cjs")
# The capacitances that scale with W (the intrinsic ones with their overlaps); the junctions scale with their diffusion.
BY_WIDTH = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css")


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


class Follower:
    """The design point at one corner: the DC solve and the small-signal figures at an input voltage. With dummies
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
# The small-signal model of the whole cell


GROUND = ("VDD", "VSS", "0")
MINUS_3DB = 1.0 / math.sqrt(2.0)
# The frequency grid of `on_grid` and `exact`: 10 Hz (the return ratio still flat, its phase near 0) to 100 GHz.
GRID_HZ = np.logspace(1.0, 11.0, 401)


class ModelError(ValueError):
    """A figure the model can't give: the message says which and why."""


NEEDED = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cjd", "cjs")


def _check(dev: dict, has_rs: bool) -> None:
    """Every device the model stamps has every quantity it reads, each finite: else ModelError names it."""
    for name, terms in _nets(has_rs).items():
        if all(t in GROUND for t in terms) or (name in DUMMY_NETS and name not in dev):
            continue
        q = dev.get(name)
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


def _matrix(dev: dict, cl_f, cc_f, rz_ohm, s: np.ndarray, nodes: list[str], merge: dict[str, str],
            rs_ohm=None, wiring_f=None) -> np.ndarray:
    """The nodal admittance matrix, shape batch + (frequencies, nodes, nodes). merge maps a net onto another
    (SNS onto OUT for the closed loop); a net neither in nodes nor merged is an AC ground. wiring_f holds the
    drawn cell's capacitances between two nets, {(net, net): F} (wicket_sizer.wiring; "0" is ground). cl_f None
    stamps no load, and cc_f and rz_ohm both None stamp neither CC nor RZ (the all-NMOS-II inductor's core,
    wicket_sizer.model.nmos2_inductor); a value given must be finite and greater than 0."""
    idx = {n: k for k, n in enumerate(nodes)}
    for a, b in merge.items():
        idx[a] = idx[b]
    if (cc_f is None) != (rz_ohm is None):
        raise ModelError("CC and RZ come together or not at all")
    given = [x for x in (cl_f, cc_f, rz_ohm) if x is not None]
    shape = np.broadcast_shapes(*(np.shape(v) for d in dev.values() for v in d.values()),
                                *(np.shape(x) for x in given), *(np.shape(r) for r in (rs_ohm or ())))
    # The devices and the load are stamped on their own batch shape (the stage-2 grid's CC and RZ axes are 1 there),
    # and the matrix is widened to the whole batch before CC and RZ: each entry is the same sum in the same order.
    own = np.broadcast_shapes(*(np.shape(v) for d in dev.values() for v in d.values()),
                              *(np.shape(x) for x in (cl_f,) if x is not None))
    y = np.zeros(own + (s.size, len(nodes), len(nodes)), dtype=complex)

    def val(x):
        return np.asarray(x, dtype=float)[..., None]   # a batch value against the frequency axis

    def admit(a, b, v):
        ia, ib = idx.get(a), idx.get(b)
        if ia is not None:
            y[..., ia, ia] += v
        if ib is not None:
            y[..., ib, ib] += v
        if ia is not None and ib is not None:
            y[..., ia, ib] -= v
            y[..., ib, ia] -= v

    def entry(row, col, v):
        """v * V(col) added to the current leaving node row."""
        ir, ic = idx.get(row), idx.get(col)
        if ir is not None and ic is not None:
            y[..., ir, ic] += v

    _check(dev, rs_ohm is not None)
    for name, (d, g, src, b) in _nets(rs_ohm is not None).items():
        if all(t in GROUND for t in (d, g, src, b)) or (name in DUMMY_NETS and name not in dev):
            continue
        q = dev[name]
        # Drain current gm Vgs + gds Vds + gmbs Vbs, leaving the drain and entering the source.
        for node, sign in ((d, 1.0), (src, -1.0)):
            for ctl, coef in ((g, val(q["gm"])), (d, val(q["gds"])), (b, val(q["gmbs"])),
                              (src, -val(q["gm"]) - val(q["gds"]) - val(q["gmbs"]))):
                entry(node, ctl, sign * coef)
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
                entry(ti, tj, s * rows[i][j])
        admit(d, b, s * val(q["cjd"]))
        admit(src, b, s * val(q["cjs"]))
    for name, x in (("cl_f", cl_f), ("cc_f", cc_f), ("rz_ohm", rz_ohm), *(("rs_ohm", r) for r in (rs_ohm or ()))):
        if x is None:
            continue
        if not (np.all(np.isfinite(np.asarray(x, dtype=float))) and np.all(np.asarray(x, dtype=float) > 0)):
            raise ModelError(f"{name} must be finite and greater than 0")
    if cl_f is not None:
        admit("OUT", "0", s * val(cl_f))
    if own != shape:
        y = np.array(np.broadcast_to(y, shape + y.shape[len(own):]))
    if cc_f is not None:
        admit("ncc", "OUT", s * val(cc_f))      # CC: top plate at ncc, bottom plate at OUT
        admit("ncc", "v3", 1.0 / val(rz_ohm))   # RZ
    if rs_ohm is not None:
        admit("s4", "VSS", 1.0 / val(rs_ohm[0]))
        admit("s3", "VSS", 1.0 / val(rs_ohm[1]))
    for (a, b), c_f in (wiring_f or {}).items():
        if not (math.isfinite(c_f) and c_f >= 0):
            raise ModelError(f"the wiring's capacitance {a}-{b} must be finite and not negative, not {c_f!r}")
        admit(a, b, s * c_f)
    return y


def _inner(rs_ohm) -> list[str]:
    return ["v2", "v3", "v4", "ncc", "IBIAS"] + (["s3", "s4"] if rs_ohm is not None else [])


def closed_loop(dev: dict, cl_f, cc_f, rz_ohm, f_hz, rs_ohm=None, wiring_f=None) -> np.ndarray:
    """Vout/Vin at f_hz (last axis), SNS tied to OUT; IN driven by a 1 V source."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    nodes = _inner(rs_ohm) + ["OUT", "IN"]
    y = _matrix(dev, cl_f, cc_f, rz_ohm, s, nodes, {"SNS": "OUT"}, rs_ohm, wiring_f)
    k_in = nodes.index("IN")
    y[..., k_in, :] = 0.0
    y[..., k_in, k_in] = 1.0
    rhs = np.zeros(y.shape[:-1] + (1,), dtype=complex)
    rhs[..., k_in, 0] = 1.0
    return np.linalg.solve(y, rhs)[..., nodes.index("OUT"), 0]


def return_ratio(dev: dict, cl_f, cc_f, rz_ohm, f_hz, rs_ohm=None, wiring_f=None) -> np.ndarray:
    """T at f_hz (last axis): the main loop broken at SNS by Tian's method, IN at AC ground. Unknowns: the node
    voltages and j, the probe source's current from SNS through it into OUT. Solve 1, Vp = 1: Tv = -V(OUT)/V(SNS);
    solve 2, 1 A into OUT: Ti = -(1 + j)/j; T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    nodes = _inner(rs_ohm) + ["OUT", "SNS"]
    y = _matrix(dev, cl_f, cc_f, rz_ohm, s, nodes, {}, rs_ohm, wiring_f)
    n = len(nodes)
    k_out, k_sns = nodes.index("OUT"), nodes.index("SNS")
    a = np.zeros(y.shape[:-2] + (n + 1, n + 1), dtype=complex)
    a[..., :n, :n] = y
    a[..., k_sns, n] = 1.0       # j leaves SNS into the source
    a[..., k_out, n] = -1.0      # and enters OUT
    a[..., n, k_sns] = 1.0       # V(SNS) - V(OUT) = Vp
    a[..., n, k_out] = -1.0
    rhs = np.zeros(a.shape[:-1] + (2,), dtype=complex)
    rhs[..., n, 0] = 1.0         # solve 1: Vp = 1
    rhs[..., k_out, 1] = 1.0     # solve 2: 1 A into OUT
    x = np.linalg.solve(a, rhs)
    tv = -x[..., k_out, 0] / x[..., k_sns, 0]
    j = x[..., n, 1]
    ti = -(1.0 + j) / j
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def _first_below(y: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    below = y <= level
    return np.argmax(below, axis=-1), below.any(axis=-1)


def on_grid(dev: dict, cl_f, cc_f, rz_ohm, f_hz: np.ndarray = GRID_HZ, rs_ohm=None, wiring_f=None
            ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(bandwidth Hz, phase margin deg, unity-gain frequency Hz) of every operating point of the batch, read on the
    grid f_hz and interpolated in log f: the bandwidth where |Vout/Vin| first falls 3 dB under its value at the
    grid's first point, the margin 180 degrees plus T's phase (unwrapped from that point) where |T| first falls to
    1. A bandwidth or crossover beyond the grid is inf; a loop whose |T| starts at or under 1, or whose T is not
    positive at the grid's first point, has margin -inf and crossover nan."""
    f = np.asarray(f_hz, dtype=float)
    h = closed_loop(dev, cl_f, cc_f, rz_ohm, f, rs_ohm, wiring_f)
    loop = return_ratio(dev, cl_f, cc_f, rz_ohm, f, rs_ohm, wiring_f)
    return _read_grid(h, loop, f)


def _rank_one(x: np.ndarray, z: np.ndarray, dg: np.ndarray, ka: int, kb: int) -> np.ndarray:
    """Sherman-Morrison: the solution of (Y + dg u u^T) x' = b from x = Y^-1 b and z = Y^-1 u, u = e_ka - e_kb (a
    conductance dg added between nodes ka and kb): x' = x - dg (u.x) / (1 + dg (u.z)) z. x and z carry the unknowns
    on their last axis; dg broadcasts against the others."""
    ux = x[..., ka] - x[..., kb]
    uz = z[..., ka] - z[..., kb]
    return x - (dg * ux / (1.0 + dg * uz))[..., None] * z


def on_grid_rz(dev: dict, cl_f, cc_f, rz_ohm: np.ndarray, f_hz: np.ndarray = GRID_HZ, rs_ohm=None, wiring_f=None
               ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """on_grid for many RZ at once: rz_ohm's last axis holds the values (the devices', CC's and RS's batch axes have
    length 1 there), and the result carries that axis. RZ is one conductance between ncc and v3, so each RZ is a
    rank-one change of the matrix at the first RZ: both systems are solved once, at the first RZ, with the change's
    own vector as a second right-hand side, and each other RZ follows by the Sherman-Morrison formula (_rank_one),
    in place of a solve of its own; the figures are read on the grid as on_grid reads them."""
    f = np.asarray(f_hz, dtype=float)
    rz = np.asarray(rz_ohm, dtype=float)
    if not (np.all(np.isfinite(rz)) and np.all(rz > 0)):
        raise ModelError("rz_ohm must be finite and greater than 0")
    rz0 = rz[..., :1]
    dg = (1.0 / rz - 1.0 / rz0)[..., None]     # against the frequency axis
    s = 2j * np.pi * f
    # The closed loop, as closed_loop: SNS on OUT, IN driven by 1 V.
    nodes = _inner(rs_ohm) + ["OUT", "IN"]
    y = _matrix(dev, cl_f, cc_f, rz0, s, nodes, {"SNS": "OUT"}, rs_ohm, wiring_f)
    k_in, k_out, k_ncc, k_v3 = (nodes.index(n) for n in ("IN", "OUT", "ncc", "v3"))
    y[..., k_in, :] = 0.0
    y[..., k_in, k_in] = 1.0
    rhs = np.zeros(y.shape[:-1] + (2,), dtype=complex)
    rhs[..., k_in, 0] = 1.0
    rhs[..., k_ncc, 1], rhs[..., k_v3, 1] = 1.0, -1.0
    x = np.linalg.solve(y, rhs)
    h = _rank_one(x[..., 0], x[..., 1], dg, k_ncc, k_v3)[..., k_out]
    # The return ratio, as return_ratio: Tian's two solves, with u as a third right-hand side.
    nodes = _inner(rs_ohm) + ["OUT", "SNS"]
    y = _matrix(dev, cl_f, cc_f, rz0, s, nodes, {}, rs_ohm, wiring_f)
    n = len(nodes)
    k_out, k_sns, k_ncc, k_v3 = (nodes.index(m) for m in ("OUT", "SNS", "ncc", "v3"))
    a = np.zeros(y.shape[:-2] + (n + 1, n + 1), dtype=complex)
    a[..., :n, :n] = y
    a[..., k_sns, n] = 1.0
    a[..., k_out, n] = -1.0
    a[..., n, k_sns] = 1.0
    a[..., n, k_out] = -1.0
    rhs = np.zeros(a.shape[:-1] + (3,), dtype=complex)
    rhs[..., n, 0] = 1.0
    rhs[..., k_out, 1] = 1.0
    rhs[..., k_ncc, 2], rhs[..., k_v3, 2] = 1.0, -1.0
    sol = np.linalg.solve(a, rhs)
    z = sol[..., 2]
    x1, x2 = _rank_one(sol[..., 0], z, dg, k_ncc, k_v3), _rank_one(sol[..., 1], z, dg, k_ncc, k_v3)
    tv = -x1[..., k_out] / x1[..., k_sns]
    j = x2[..., n]
    ti = -(1.0 + j) / j
    loop = (tv * ti - 1.0) / (tv + ti + 2.0)
    return _read_grid(h, loop, f)


def _read_grid(h: np.ndarray, loop: np.ndarray, f: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """on_grid's reading of the closed loop h and the return ratio loop on the grid f (last axis)."""
    logf = np.log10(f)
    mag = np.abs(h) / np.abs(h[..., :1])
    k, any_ = _first_below(mag, MINUS_3DB)
    k = np.maximum(k, 1)
    y0 = np.take_along_axis(mag, (k - 1)[..., None], -1)[..., 0]
    y1 = np.take_along_axis(mag, k[..., None], -1)[..., 0]
    t = (np.log(y0) - math.log(MINUS_3DB)) / (np.log(y0) - np.log(y1))
    bw = np.where(any_, 10 ** (logf[k - 1] + t * (logf[k] - logf[k - 1])), np.inf)
    lm = np.abs(loop)
    k, any_ = _first_below(lm, 1.0)
    k = np.maximum(k, 1)
    phase = np.unwrap(np.angle(loop), axis=-1)
    m0 = np.take_along_axis(lm, (k - 1)[..., None], -1)[..., 0]
    m1 = np.take_along_axis(lm, k[..., None], -1)[..., 0]
    t = np.log(m0) / (np.log(m0) - np.log(m1))
    p0 = np.take_along_axis(phase, (k - 1)[..., None], -1)[..., 0]
    p1 = np.take_along_axis(phase, k[..., None], -1)[..., 0]
    fu = np.where(any_, 10 ** (logf[k - 1] + t * (logf[k] - logf[k - 1])), np.inf)
    pm = np.where(any_, 180.0 + np.degrees(p0 + t * (p1 - p0)), np.inf)
    bad = (lm[..., 0] <= 1.0) | (loop[..., 0].real <= 0)
    return bw, np.where(bad, -np.inf, pm), np.where(bad, np.nan, fu)


def exact(dev: dict, cl_f: float, cc_f: float, rz_ohm: float, rs_ohm=None,
          f_hz: np.ndarray = GRID_HZ, wiring_f=None) -> dict[str, float]:
    """One operating point's bandwidth, unity-gain frequency (Hz) and phase margin (deg), each crossing found on
    the grid and then by brentq between its two grid points. ModelError where a crossing is not on the grid or
    the loop is not a negative-feedback loop at the grid's first point."""
    f = np.asarray(f_hz, dtype=float)

    def h(x):
        return closed_loop(dev, cl_f, cc_f, rz_ohm, np.atleast_1d(x), rs_ohm, wiring_f)

    def t(x):
        return return_ratio(dev, cl_f, cc_f, rz_ohm, np.atleast_1d(x), rs_ohm, wiring_f)

    hg, tg = h(f), t(f)
    if hg.ndim != 1:
        raise ModelError("exact takes one operating point, not a batch")
    h0 = abs(hg[0])
    below = np.flatnonzero(np.abs(hg) <= h0 * MINUS_3DB)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"|Vout/Vin| does not fall 3 dB on the grid {f[0]:g} to {f[-1]:g} Hz")
    i = int(below[0])
    bw = brentq(lambda x: abs(h(x)[0]) - h0 * MINUS_3DB, f[i - 1], f[i], rtol=1e-12)
    if tg[0].real <= 0 or abs(tg[0]) <= 1.0:
        raise ModelError(f"the return ratio at {f[0]:g} Hz is {tg[0]:.4g}: no negative-feedback loop with gain")
    below = np.flatnonzero(np.abs(tg) <= 1.0)
    if below.size == 0:
        raise ModelError(f"|T| stays above 1 up to {f[-1]:g} Hz")
    i = int(below[0])
    fu = brentq(lambda x: abs(t(x)[0]) - 1.0, f[i - 1], f[i], rtol=1e-12)
    phase = np.unwrap(np.angle(np.append(tg[:i], t(fu))))
    return {"bw_hz": float(bw), "f_u_hz": float(fu), "pm_deg": 180.0 + math.degrees(float(phase[-1]))}


# ---------------------------------------------------------------------------------------------------------------
# Figures of one operating point: Fig. 2-39's components, the Vgs shifts, the offset; the window's edges


DC_HZ = 1.0   # the frequency `dc_gain` reads the closed loop at: far below every pole (the least is above 10 kHz)


def dc_gain(dev: dict, cl_f: float, cc_f: float, rz_ohm: float, rs_ohm=None) -> float:
    """The incremental gain dVout/dVin at one operating point: the whole-cell model's closed loop (SNS tied to OUT)
    at DC_HZ, its real part. It takes every device as solved, so two devices drawn unequal (M1 against M2, MB1
    against MB2) enter with their own gm, gds and gmbs, and it is smooth in the input: the central difference of
    the table solve's OUT carries the lookup's interpolation error in Vgs1 - Vgs2, which cancels only where M1 and
    M2 are drawn equal (a drawn asymmetry read ripples of about 1 % a 50 mV step; design review DR-49)."""
    h = closed_loop(dev, cl_f, cc_f, rz_ohm, np.array([DC_HZ]), rs_ohm)
    g = float(np.real(np.asarray(h).reshape(-1)[0]))
    if not math.isfinite(g):
        raise ModelError(f"the model's DC gain is not a number ({g})")
    return g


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


def shifts(dev: dict[str, dict[str, float]]) -> dict[str, float]:
    """dV3/dVin and dV4/dVin (Eqs. 2.84 and 2.85 in their general form, -gds/gm, with M3's share of the current
    change of MB3 that footnote 4 of Section 2.8.1 neglects) and A_V - 1 (Eqs. 2.84 to 2.88)."""
    m1, m3, m4 = dev["M1"], dev["M3"], dev["M4"]
    k1 = eq.dvgs_dvds_general(m1["gds"], m1["gm"])
    k3 = eq.dvgs_dvds_general(m3["gds"], m3["gm"]) - dev["MB3"]["gds"] / m3["gm"]
    k4 = eq.dvgs_dvds_general(m4["gds"], m4["gm"])
    dev_av = eq.gain_deviation_eqs_2_84_to_2_88(k1, k3, k4, dev["MB1"]["gds"], m1["gm"])
    return {"dv3_dvin": k3, "dv4_dvin": k4, "gain_mid": 1.0 + dev_av}


def _sat_margin(op: OperatingPoint, which: str) -> float:
    d = op.devices
    if which == "lo":
        return d["M4"]["vds"] - d["M4"]["vdsat"]
    return min(d["M1"]["vds"] - d["M1"]["vdsat"], d["M2"]["vds"] - d["M2"]["vdsat"])


def walk_edges(f: Follower, mid_v: float, gain_lo: float, gain_hi: float, stride: int = 5,
               inside_v: tuple[float, float] | None = None, gain_of=None) -> dict[str, float]:
    """Both window edges by walking the sweep grid outward from the middle: the gain edges (incremental gain by
    central differences, the last points inside [gain_lo, gain_hi], as the window bench reads them) and the
    saturation edges (M4's VDS reaching its VDSsat below the middle; M1's or M2's above it), each interpolated
    between grid points. The gain walk takes `stride` grid steps at a time and, past an edge, walks back to it one
    step at a time; the saturation walk takes twice that on the points the gain walk solved, then bisects. Both
    read the same edge as a one-step walk wherever the figure does not leave its bars (or saturation) and come
    back within one of their strides. With inside_v = (low, high), inputs at which the caller has found the gain
    inside its bars at points no further apart than a stride, the gain walk starts from those two instead of the
    middle. With gain_of, a function of one operating point, the incremental gain at a grid point is gain_of of its
    solve (`dc_gain`: the whole-cell model at DC) in place of the central difference of the neighbours' OUT. A
    solve that fails before an edge is reached raises: the edge is then not known."""
    start, stop, step = SWEEP_V
    k_mid = round((mid_v - start) / step)
    cache: dict[int, OperatingPoint] = {}

    def op(k: int) -> OperatingPoint:
        if not 1 <= k <= round((stop - start) / step) - 1:
            raise measure.MeasureError(f"{f.corner.name}: the walk left the sweep's {start} to {stop} V")
        if k not in cache:
            try:
                cache[k] = f.solve(round(start + k * step, 9))
            except (TableError, ValueError) as err:
                raise measure.MeasureError(f"{f.corner.name}: the table solve failed at Vin = "
                                           f"{start + k * step:.3f} V before the edge was found ({err})") from None
        return cache[k]

    def gain(k: int) -> float:
        if gain_of is not None:
            return gain_of(op(k))
        return (op(k + 1).nodes_v["OUT"] - op(k - 1).nodes_v["OUT"]) / (2 * step)

    def last_inside(inside, direction: int, k: int = k_mid) -> int:
        """The last grid point, walking outward from k, where inside(k) holds."""
        while inside(k + direction * stride):
            k += direction * stride
        while inside(k + direction):
            k += direction
        return k

    edges = {}
    for name, direction in (("lo", -1), ("hi", 1)):
        if not gain_lo <= gain(k_mid) <= gain_hi:
            raise measure.MeasureError(f"{f.corner.name}: the gain at the middle, {gain(k_mid):.5g}, is outside the bars")
        k0 = k_mid
        if inside_v is not None:
            k0 = round((inside_v[0 if direction < 0 else 1] - start) / step)
            if (k0 - k_mid) * direction < 0 or not gain_lo <= gain(k0) <= gain_hi:
                raise measure.MeasureError(f"{f.corner.name}: the gain at {start + k0 * step:.3f} V, given as inside "
                                           "its bars, is not")
        k = last_inside(lambda j: gain_lo <= gain(j) <= gain_hi, direction, k0)
        edges[f"window_{name}_v"] = round(start + k * step, 9)
        if _sat_margin(op(k_mid + 1), name) <= 0 or _sat_margin(op(k_mid - 1), name) <= 0:
            raise measure.MeasureError(f"{f.corner.name}: a device is out of saturation at the window's middle")
        # The saturation walk keeps to odd offsets from the middle, the points the gain walk solved already.
        k = k_mid + direction
        while _sat_margin(op(k + direction * stride * 2), name) > 0:
            k += direction * stride * 2
        out = k + direction * stride * 2            # past the edge: bisect between k (inside) and out
        while abs(out - k) > 1:
            m = k + direction * (abs(out - k) // 2)
            if _sat_margin(op(m), name) > 0:
                k = m
            else:
                out = m
        a, b = _sat_margin(op(k), name), _sat_margin(op(k + direction), name)
        edges[f"sat_{name}_v"] = start + (k + direction * a / (a - b)) * step
    return edges


def offset_terms_v(design: Design, devices: dict[str, dict[str, float]], coefficients: dict[str, float]
                   ) -> dict[str, float]:
    """Each device's share of sigma(Vout - Vin) in V, input-referred as the module's docstring reads them."""
    s = {n: mismatch.sigma_vt_v(coefficients[f.kind], f.w_um, f.l_um) for n, f in design.fets.items()}
    d = devices
    for name in ("M1", "M2", "M3", "MB1", "MB2", "MB3"):
        if not d[name]["gm"] > 0:
            raise mismatch.MismatchError(f"{name}: gm = {d[name]['gm']} at the operating point")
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


def offset_systematic_v(devices: dict[str, dict[str, float]], v4_v: float, v3_v: float) -> float:
    """Vout - Vin of the matched design: Eq. 2.88's form, (V4 - V3)(k1 - gds_MB1/gm1), k1 of Eq. 2.84."""
    m1 = devices["M1"]
    k1 = eq.dvgs_dvds_general(m1["gds"], m1["gm"])
    return (v4_v - v3_v) * (k1 - devices["MB1"]["gds"] / m1["gm"])


def predict_offset(design: Design, devices: dict[str, dict[str, float]], nodes_v: dict[str, float],
                   coefficients: dict[str, float], vin_v: float) -> dict[str, float]:
    """sigma, the systematic part and |systematic| + 3 sigma of Vout - Vin at one operating point, in mV.

    The systematic part is Vout - Vin of the operating point itself (nodes_v["OUT"] - vin_v): the table solve of the
    devices as drawn, so a mirror or a pair drawn unequal (I1 from MB1 and I2 from MB2, M1 and M2 at their own
    sizes) moves it as it moves the cell. Eq. 2.88's form of the matched design (V4 - V3)(k1 - gds_MB1/gm1) is
    returned beside it as sys_eq_mv; the two agree within 0.1 mV where the devices are drawn matched."""
    sigma = math.sqrt(sum(t * t for t in offset_terms_v(design, devices, coefficients).values()))
    if "OUT" not in nodes_v:
        raise mismatch.MismatchError("the operating point has no OUT: the systematic offset needs it")
    sys_v = nodes_v["OUT"] - vin_v
    sys_eq_v = offset_systematic_v(devices, nodes_v["v4"], nodes_v["v3"])
    if not (math.isfinite(sigma) and math.isfinite(sys_v)):
        raise mismatch.MismatchError(f"the offset prediction is not a number (sigma {sigma}, systematic {sys_v})")
    return {"sigma_mv": float(1e3 * sigma), "sys_mv": float(1e3 * sys_v), "sys_eq_mv": float(1e3 * sys_eq_v),
            "bound_mv": float(1e3 * (abs(sys_v) + 3 * sigma))}
