"""Device tables of the SKY130 5 V transistors and their lookup by gm/ID.

One ngspice run a device, process corner and temperature (tables/grid.toml) sweeps VGS at every VDS and VSB of the
grid, with one transistor a length in the deck, and saves per point in float32: ID, gm, gds, gmbs, Vth, VDSsat, Cgg,
Cgs, Cgd, Cdb and Cjd (the drain junction alone, which scales with the drain's diffusion, not with W), as
build/tables/{device}_{corner}_{temp}.npz. For the pfet every voltage and ID is a magnitude.
Capacitances are positive and whole: ngspice's BSIM4 [cgg], [cgs], [cgd] and [cdb] are the intrinsic (trans)
capacitances alone, so the table adds the overlaps and the drain junction it prints beside them:
Cgg = cgg + cgso + cgdo + cgbo, Cgs = -cgs + cgso, Cgd = -cgd + cgdo, Cdb = -cdb + capbd, Cjd = capbd.
For the small-signal model of the whole cell (wicket_sizer.model.follower) the table also keeps the drain's and the
source's rows of the capacitance matrix, C_xy = dQx/dVy with sign, overlaps in and junctions out:
cdg = cdg - cgdo, cdd = cdd + cgdo, cds = cds, csg = csg - cgso, csd = csd, css = css + cgso, and the source
junction Cjs = capbs; and the magnitude of BSIM4's impact-ionization current isub, which flows from the drain to the
body beside the channel's ID (the drain's own current is ID + isub: at 5.5 V and -40 C a pfet mirror at |VDS| 4.3 V
carries isub of some 4 % of ID, and its slope in VDS is 2 to 3.5 times the channel's gds; design review DR-89).
BSIM4's transcapacitances are not reciprocal (cdg is not cgd): with ngspice's device figures
of the design point of commit 78a01be at ss_m40_5v5, a nodal model of two-terminal capacitors read 7.9 degrees
more phase margin than ngspice's loop probe, the full matrix 1.6 less (IBIAS at AC ground in both).

The lookup answers at a gm/ID, L, VDS and VSB: at each grid node around the point it finds the VGS of that gm/ID on
the branch above the gm/ID peak (strong to weak inversion), takes the quantity there, and interpolates linearly
over L, VDS and VSB. A point outside the grid, or a gm/ID that a neighbouring node does not reach, is an error that
names the bound; nothing is extrapolated.
"""

from __future__ import annotations

import math
import zipfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .design import ROOT, Fet
from .grid import GRID, Grid, TableError, load_grid, table_name

OUT = ROOT / "build" / "tables"
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "cjd", "cdg", "cdd", "cds", "csg",
              "csd", "css", "cjs", "isub")
# What ngspice is asked for at each point: the quantities' parts (intrinsic capacitances, overlaps, junction).
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "cgso", "cgdo", "cgbo", "capbd", "cdg", "cdd",
         "cds", "csg", "csd", "css", "capbs", "isub")


def compose(parts: dict[str, np.ndarray], device: str) -> dict[str, np.ndarray]:
    """The table's quantities from ngspice's parts: magnitudes of ID (and of the pfet's Vth), whole capacitances."""
    vth = np.abs(parts["vth"]) if device == "pfet" else parts["vth"]
    return {"id": np.abs(parts["id"]), "gm": parts["gm"], "gds": parts["gds"], "gmbs": parts["gmbs"], "vth": vth,
            "vdsat": np.abs(parts["vdsat"]),
            "cgg": parts["cgg"] + parts["cgso"] + parts["cgdo"] + parts["cgbo"],
            "cgs": -parts["cgs"] + parts["cgso"], "cgd": -parts["cgd"] + parts["cgdo"],
            "cdb": -parts["cdb"] + parts["capbd"], "cjd": parts["capbd"],
            "cdg": parts["cdg"] - parts["cgdo"], "cdd": parts["cdd"] + parts["cgdo"], "cds": parts["cds"],
            "csg": parts["csg"] - parts["cgso"], "csd": parts["csd"], "css": parts["css"] + parts["cgso"],
            "cjs": parts["capbs"], "isub": np.abs(parts["isub"])}


# --- the table build ---------------------------------------------------------------------------------------

def _device_ref(index: int, model: str, quantity: str) -> str:
    return f"@m.xm{index}.m{model}[{quantity}]"


def deck(grid: Grid, device: str, corner: str, temp_c: int, pdk_root: str) -> tuple[str, list[str]]:
    """The deck of one table run and the names of the files it writes (one a VSB and VDS pair)."""
    model = grid.devices[device]
    sign = -1.0 if device == "pfet" else 1.0  # the pfet is swept below its source, its body above
    lines = [f"* device table {table_name(device, corner, temp_c)}: {model}, corner {corner}, {temp_c} C",
             f".lib {pdk_root}/{grid.models} {corner}", f".temp {temp_c}"]
    for i, l_um in enumerate(grid.lengths_um):
        j = Fet("unit", device, grid.finger_w_um, l_um, 1).junctions()
        lines.append(f"XM{i} d g 0 b {model} w={grid.finger_w_um:g} l={l_um:g} nf=1 "
                     f"ad={j['ad']:.6g} as={j['as']:.6g} pd={j['pd']:.6g} ps={j['ps']:.6g}")
    lines += ["VD d 0 0", "VG g 0 0", "VB b 0 0"]
    refs = [_device_ref(i, model, q) for i in range(len(grid.lengths_um)) for q in SAVED]
    for k in range(0, len(refs), 8):
        lines.append(".save " + " ".join(refs[k:k + 8]))
    start, stop = grid.vgs_v[0], grid.vgs_v[-1]
    step = round(grid.vgs_v[1] - grid.vgs_v[0], 9)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    files = []
    for a, vsb in enumerate(grid.vsb_v):
        lines.append(f"alter VB dc = {-sign * vsb:g}")
        for b, vds in enumerate(grid.vds_v):
            name = f"sweep_{a}_{b}.txt"
            files.append(name)
            lines += [f"alter VD dc = {sign * vds:g}",
                      f"dc VG {sign * start:g} {sign * stop:g} {sign * step:g}",
                      f"wrdata {name} " + " ".join(refs), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def build(name: str, grid_path: Path = GRID, out: Path = OUT, pdk_root: str | None = None) -> Path:
    """Run one table's ngspice deck and save build/tables/NAME.npz; returns its path."""
    grid = load_grid(grid_path)
    device, corner, temp = grid.parse(name)
    import os
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, grid.models).is_file():
        raise TableError(f"the kit's models {grid.models} are not under PDK_ROOT ({pdk_root!r})")
    text, files = deck(grid, device, corner, temp, pdk_root)
    folder = Path(out) / "runs" / name
    ngspice.run(text, folder, tuple(files))
    model = grid.devices[device]
    shape = (len(grid.lengths_um), len(grid.vsb_v), len(grid.vds_v), len(grid.vgs_v))
    arrays = {q: np.zeros(shape, dtype=np.float32) for q in QUANTITIES}
    for a in range(len(grid.vsb_v)):
        for b in range(len(grid.vds_v)):
            path = folder / f"sweep_{a}_{b}.txt"
            names = [_device_ref(i, model, q) for i in range(len(grid.lengths_um)) for q in SAVED]
            columns = ngspice.read_columns(path, names)
            for i in range(len(grid.lengths_um)):
                parts = {q: np.asarray(columns[_device_ref(i, model, q)], dtype=np.float64) for q in SAVED}
                if any(values.size != len(grid.vgs_v) for values in parts.values()):
                    raise TableError(f"{path}: the sweep's VGS points differ from the grid's {len(grid.vgs_v)}")
                for q, values in compose(parts, device).items():
                    arrays[q][i, a, b, :] = values
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.npz"
    partial = out / f".{name}.partial.npz"
    np.savez(partial, vgs_v=np.array(grid.vgs_v, np.float32), l_um=np.array(grid.lengths_um, np.float32),
             vds_v=np.array(grid.vds_v, np.float32), vsb_v=np.array(grid.vsb_v, np.float32),
             finger_w_um=np.float32(grid.finger_w_um), **arrays)
    partial.replace(target)
    for a in range(len(grid.vsb_v)):  # the sweeps are in the table now; the deck and its log stay
        for b in range(len(grid.vds_v)):
            (folder / f"sweep_{a}_{b}.txt").unlink()
    return target


# --- the lookup ----------------------------------------------------------------------------------------------

class DeviceTable:
    """One table file: quantities on the grid (L, VSB, VDS, VGS), looked up at a gm/ID or a VGS."""

    def __init__(self, path: Path):
        self.path = Path(path)
        try:
            with np.load(self.path) as data:
                found = {key: np.asarray(data[key]) for key in data.files}
        except FileNotFoundError:
            raise TableError(f"{self.path}: table not found (make tables builds it)") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as err:
            raise TableError(f"{self.path}: not a readable table ({err})") from None
        needed = ("vgs_v", "l_um", "vds_v", "vsb_v", "finger_w_um") + QUANTITIES
        missing = [key for key in needed if key not in found]
        if missing:
            raise TableError(f"{self.path}: no {', '.join(missing)} in the table")
        self.vgs_v = found["vgs_v"].astype(np.float64)
        self.l_um = found["l_um"].astype(np.float64)
        self.vds_v = found["vds_v"].astype(np.float64)
        self.vsb_v = found["vsb_v"].astype(np.float64)
        self.finger_w_um = float(found["finger_w_um"])
        shape = (self.l_um.size, self.vsb_v.size, self.vds_v.size, self.vgs_v.size)
        self.q = {}
        for key in QUANTITIES:
            if found[key].shape != shape:
                raise TableError(f"{self.path}: {key} has shape {found[key].shape}, not {shape}")
            if not np.all(np.isfinite(found[key])):
                raise TableError(f"{self.path}: {key} holds values that are not finite")
            self.q[key] = found[key].astype(np.float64)

    # The bracketing grid nodes of one axis and the weight of the upper one; outside the axis is an error.
    @staticmethod
    def _bracket(axis: np.ndarray, value: float, what: str) -> tuple[int, int, float]:
        if not math.isfinite(value) or value < axis[0] - 1e-6 or value > axis[-1] + 1e-6:
            raise TableError(f"{what} = {value:g} is outside the table's {axis[0]:g} to {axis[-1]:g}")
        k = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
        t = (value - axis[k]) / (axis[k + 1] - axis[k])
        return k, k + 1, float(np.clip(t, 0.0, 1.0))

    def _nodes(self, l_um: float, vds_v: float, vsb_v: float):
        brackets = (self._bracket(self.l_um, l_um, "L (um)"), self._bracket(self.vsb_v, vsb_v, "VSB (V)"),
                    self._bracket(self.vds_v, vds_v, "VDS (V)"))
        for i, ti in ((brackets[0][0], 1 - brackets[0][2]), (brackets[0][1], brackets[0][2])):
            for a, ta in ((brackets[1][0], 1 - brackets[1][2]), (brackets[1][1], brackets[1][2])):
                for b, tb in ((brackets[2][0], 1 - brackets[2][2]), (brackets[2][1], brackets[2][2])):
                    if ti * ta * tb > 0:
                        yield (i, a, b), ti * ta * tb

    def gm_id(self, node) -> np.ndarray:
        idv = self.q["id"][node]
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(idv > 0, self.q["gm"][node] / idv, 0.0)

    def _vgs_at(self, node, gm_id: float) -> float:
        """VGS of a gm/ID at one grid node, on the branch from the gm/ID peak up to the sweep's end."""
        ratio = self.gm_id(node)
        # Below about 1 nA a unit finger's ID is leakage, not channel current, and gm/ID means nothing there.
        usable = self.q["id"][node] > 1e-9 * self.finger_w_um
        if not usable.any():
            raise TableError(f"{self.path}: no usable current at node {node}")
        peak = int(np.argmax(np.where(usable, ratio, -np.inf)))
        branch_vgs, branch = self.vgs_v[peak:], ratio[peak:]
        low, high = float(branch.min()), float(branch[0])
        if not low <= gm_id <= high:
            raise TableError(f"gm/ID = {gm_id:g} 1/V is outside {low:.3g} to {high:.3g} 1/V at L = "
                             f"{self.l_um[node[0]]:g} um, VSB = {self.vsb_v[node[1]]:g} V, VDS = {self.vds_v[node[2]]:g} V")
        # gm/ID falls along the branch: interpolate VGS against it, reversed to rise.
        order = np.argsort(branch, kind="stable")
        return float(np.interp(gm_id, branch[order], branch_vgs[order]))

    def vgs(self, gm_id: float, l_um: float, vds_v: float, vsb_v: float) -> float:
        return sum(w * self._vgs_at(node, gm_id) for node, w in self._nodes(l_um, vds_v, vsb_v))

    def lookup(self, quantity: str, gm_id: float, l_um: float, vds_v: float, vsb_v: float) -> float:
        """A quantity (or 'vgs') of a unit finger at a gm/ID, L, VDS and VSB."""
        if quantity == "vgs":
            return self.vgs(gm_id, l_um, vds_v, vsb_v)
        if quantity not in self.q:
            raise TableError(f"no quantity {quantity!r}; the table holds vgs, {', '.join(QUANTITIES)}")
        total = 0.0
        for node, w in self._nodes(l_um, vds_v, vsb_v):
            v = self._vgs_at(node, gm_id)
            total += w * float(np.interp(v, self.vgs_v, self.q[quantity][node]))
        return total

    def at_vgs(self, quantity: str, vgs_v: float, l_um: float, vds_v: float, vsb_v: float) -> float:
        """A quantity at a VGS (no gm/ID inversion), linear over all four axes."""
        if quantity not in self.q:
            raise TableError(f"no quantity {quantity!r}; the table holds {', '.join(QUANTITIES)}")
        k0, k1, t = self._bracket(self.vgs_v, vgs_v, "VGS (V)")
        total = 0.0
        for node, w in self._nodes(l_um, vds_v, vsb_v):
            row = self.q[quantity][node]
            total += w * ((1 - t) * row[k0] + t * row[k1])
        return total


def extreme_corner(tables: dict[str, DeviceTable], quantity: str, pick: str, **point) -> tuple[str, float]:
    """The corner whose table gives the least (pick='min') or greatest (pick='max') quantity at one gm/ID point;
    point holds gm_id, l_um, vds_v, vsb_v. A tie keeps the first corner in the dictionary's order."""
    if pick not in ("min", "max"):
        raise TableError(f"pick is 'min' or 'max', not {pick!r}")
    if not tables:
        raise TableError("no tables to compare")
    values = {corner: table.lookup(quantity, **point) for corner, table in tables.items()}
    better = (lambda a, b: a < b) if pick == "min" else (lambda a, b: a > b)
    best = next(iter(values))
    for corner, value in values.items():
        if better(value, values[best]):
            best = corner
    return best, values[best]


def built_on_grid(path: Path, grid: Grid) -> bool:
    """Whether the table file at path is already built on this grid: it loads as a table and its axes and finger
    width are the grid's (float32, as saved). A missing, garbled or other-grid file is not; `tables --plot` draws a
    table that is and builds one that is not."""
    try:
        table = DeviceTable(path)
    except TableError:
        return False
    axes = ((table.vgs_v, grid.vgs_v), (table.l_um, grid.lengths_um), (table.vds_v, grid.vds_v),
            (table.vsb_v, grid.vsb_v), (np.array([table.finger_w_um]), (grid.finger_w_um,)))
    return all(a.shape == (len(b),) and np.array_equal(a, np.array(b, np.float32).astype(np.float64)) for a, b in axes)


def plot(path: Path, out: Path, vds_v: float = 1.5, vsb_v: float = 0.0) -> Path:
    """One PNG of a table: gm/ID against VGS, gm/gds and fT = gm/(2 pi Cgg) against gm/ID, a curve a length, at the
    grid's VDS nearest vds_v and VSB nearest vsb_v."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table = DeviceTable(path)
    b = int(np.argmin(np.abs(table.vds_v - vds_v)))
    a = int(np.argmin(np.abs(table.vsb_v - vsb_v)))
    fig, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    for i, l_um in enumerate(table.l_um):
        node = (i, a, b)
        ratio = table.gm_id(node)
        usable = table.q["id"][node] > 1e-9 * table.finger_w_um
        gm_gds = table.q["gm"][node] / np.maximum(table.q["gds"][node], 1e-15)
        ft_hz = table.q["gm"][node] / (2 * np.pi * np.maximum(table.q["cgg"][node], 1e-18))
        axes[0].plot(table.vgs_v[usable], ratio[usable], label=f"L = {l_um:g} um")
        axes[1].plot(ratio[usable], gm_gds[usable])
        axes[2].semilogy(ratio[usable], ft_hz[usable])
    axes[0].set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V)")
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    axes[2].set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)")
    axes[0].legend(fontsize=7)
    fig.suptitle(f"{Path(path).stem}: W = {table.finger_w_um:g} um, |VDS| = {table.vds_v[b]:g} V, "
                 f"|VSB| = {table.vsb_v[a]:g} V (wicket-sizer tables --plot)")
    fig.tight_layout()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{Path(path).stem}.png"
    fig.savefig(target, dpi=90)
    plt.close(fig)
    return target
