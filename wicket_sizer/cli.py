"""wicket-sizer: tables | size | netlist | layout | lef | table | wiring | datasheet | model | model-check. Each
subcommand says what it wrote; a bad input exits 2 and writes nothing, but for `table`, which may leave its own
schematic and window bench under build/reports/views, `datasheet`, which may leave part of its plots, and the model's
commands, which leave their runs under build/handover/runs. `datasheet --against` exits 1 where the datasheet differs
from the committed one; `model-check` exits 1 where a figure is out of its tolerance and not a listed miss."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .design import DESIGN_POINT, SPEC_INPUT, DesignError, ROOT


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="wicket-sizer", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("tables", help="build device tables (one ngspice run each) under build/tables/",
                       description="Build the device tables that tables/grid.toml names, one ngspice run a device, "
                                   "corner and temperature, and save each as build/tables/NAME.npz.")
    p.add_argument("names", nargs="*", help="tables to build, such as nfet_tt_27 (default: every table of the grid)")
    p.add_argument("--grid", type=Path, default=ROOT / "tables" / "grid.toml")
    p.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    p.add_argument("--plot", action="store_true",
                   help="write gm/ID, gm/gds and fT plots of the tables as PNG under OUT/plots/, from the tables "
                        "already built on this grid (only a missing or other-grid table is built)")
    p.add_argument("--list", action="store_true", help="print the tables' names and build nothing")
    p = sub.add_parser("size", help="size the follower: designs/follower.toml and the device tables -> the design point",
                       description="Size the follower from the specification input's targets and sizing choices and "
                                   "the device tables, and write the design point (and the design-space plot).")
    p.add_argument("--spec", type=Path, default=SPEC_INPUT)
    p.add_argument("--out", type=Path, default=DESIGN_POINT, help="the design point to write (default: %(default)s)")
    p.add_argument("--plot", default=str(ROOT / "build" / "reports" / "follower_design_space.png"),
                   help="the design-space plot to write, none if empty (default: %(default)s)")
    p.add_argument("--v0", type=Path, default=ROOT / "designs" / "wicket_follower_v0.design.json",
                   help="a design point to mark on the plot and print beside the chosen one (default: %(default)s)")
    p.add_argument("--tables", type=Path, default=None, help="the device tables' folder (default: build/tables)")
    p.add_argument("--proven", type=Path, default=DESIGN_POINT,
                   help="a design point whose recorded proof refusals stand, so that only new candidates are proven "
                        "(default: %(default)s; none if missing)")
    p.add_argument("--no-proof", action="store_true",
                   help="write the first candidate that meets every predicted target without the proof by ngspice "
                        "(for a study of the engine's predictions; the design point then records no proof)")
    p = sub.add_parser("netlist", help="write the schematic netlist and the benches under build/")
    p.add_argument("--design", type=Path, default=DESIGN_POINT)
    p.add_argument("--spec", type=Path, default=SPEC_INPUT)
    p.add_argument("--out", type=Path, default=ROOT / "build")
    p = sub.add_parser("layout", help="write the Magic Tcl that draws the cell, under build/layout/")
    p.add_argument("--design", type=Path, default=DESIGN_POINT)
    p.add_argument("--out", type=Path, default=ROOT / "build")
    p = sub.add_parser("lef", help="write the Magic Tcl that writes the LEF abstract from the built GDS, under "
                                   "build/layout/",
                       description="Read the cell's bounding box from build/gds/CELL.gds and write the Magic Tcl "
                                   "that gives the cell that outline and its ports' directions and uses, and writes "
                                   "build/lef/CELL.lef.")
    p.add_argument("--cell", default="wicket_follower")
    p.add_argument("--build", type=Path, default=ROOT / "build")
    p = sub.add_parser("datasheet", help="the follower's datasheet from a sign-off run: OUT/datasheet.md and its plots",
                       description="Write OUT/datasheet.md and its plots and their data under OUT/datasheet/ from "
                                   "build/signoff/follower (report.json, spec/values.csv and the benches' outputs), "
                                   "the window runs of `make window`, the LEF, the GDS and docs/crossings.md. With "
                                   "--against, hold what was written to the datasheet under that folder: exit 1 "
                                   "where a figure differs beyond its printed rounding.")
    p.add_argument("--out", type=Path, default=ROOT / "docs")
    p.add_argument("--against", type=Path, default=None,
                   help="the folder of the committed datasheet to compare with (such as docs)")
    p = sub.add_parser("model", help="fit the Verilog-A model's parameters: handover/wicket_follower_params.spice",
                       description="Characterise the extracted cell (build/extracted/wicket_follower.spice, from "
                                   "`signoff extract signoff/follower.toml`) at the specification's corners and write "
                                   "the model's parameter file, one .model card a process corner.")
    p = sub.add_parser("model-check", help="the Verilog-A model against the extracted netlist at six points",
                       description="Compile handover/wicket_follower.va with OpenVAF, run the dc, ac, loop and offset "
                                   "benches with the extracted netlist and with the model at the six check points, "
                                   "and write build/reports/model_check.md; exit 1 where a figure is out of its "
                                   "tolerance and not a listed miss (tests/cases/model_check_misses.txt).")
    p = sub.add_parser("wiring", help="the drawn cell's capacitances from an RC extraction -> the wiring allowance",
                       description="Sum the capacitors of an extracted netlist of the cell between each two nets and "
                                   "write the sizing engine's wiring allowance.")
    p.add_argument("extracted", type=Path, help="an extracted netlist of the cell, such as a signoff run's cells.spice")
    p.add_argument("--out", type=Path, default=None,
                   help="the allowance file (default: designs/wicket_follower.wiring.toml)")
    p.add_argument("--design", type=Path, default=DESIGN_POINT,
                   help="the design point the extraction was drawn from, for its drawn wire areas (default: %(default)s)")
    p = sub.add_parser("table", help="the follower's calculated-against-simulated table, build/reports/follower_table.md",
                       description="Calculate the follower's figures from the device tables and the equations, "
                                   "simulate them with ngspice on the schematic, and write the table of both.")
    p.add_argument("--design", type=Path, default=DESIGN_POINT)
    p.add_argument("--spec", type=Path, default=SPEC_INPUT)
    p.add_argument("--corners", default=",".join(TABLE_CORNERS),
                   help="corners of the locked limits, comma-separated (default: %(default)s)")
    p.add_argument("--out", type=Path, default=None,
                   help="the table to write (default: BUILD/reports/follower_table.md)")
    p.add_argument("--build", type=Path, default=ROOT / "build",
                   help="the build folder whose reports/views and reports/runs take the table's own schematic, "
                        "benches and ngspice runs (default: %(default)s)")
    p = sub.add_parser("gyrator", help="size active inductors (CG-CS or all-NMOS-II, by the case file's cell): a case "
                                       "file's targets and the device tables -> design points and netlists under "
                                       "build/gyrator/points/",
                       description="Size each case of a case file (f_R, Q_R, and a bias current or L_eq, with the "
                                   "device choices; for the all-NMOS-II cell also a drawn C_1 and C_3) at its corner by "
                                   "the gm/ID method, and write its design point with every prediction and its "
                                   "equation, and its netlist; a target out of reach is refused with its reason "
                                   "(exit 2). The file's cell entry names the cell: cgcs_inductor or nmos2_inductor.")
    p.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases" / "gyrator_cgcs.toml")
    p.add_argument("--case", default=None, help="one case's name (default: every case)")
    p.add_argument("--out", type=Path, default=ROOT / "build" / "gyrator" / "points")
    args = parser.parse_args(argv)
    try:
        if args.command == "gyrator":
            return gyrator_command(args)
        if args.command == "tables":
            return tables_command(args)
        if args.command == "table":
            return table_command(args)
        if args.command == "size":
            return size_command(args)
        if args.command == "datasheet":
            return datasheet_command(args)
        if args.command in ("model", "model-check"):
            return model_command(args)
        if args.command == "wiring":
            from . import wiring
            out = args.out or wiring.WIRING
            from .design import load_design
            from .layout.magic import drawn_nets_um2
            drawn_from = load_design(args.design)
            f = drawn_from.fets
            label = (f"with MB3 {f['MB3'].w_um:g}/{f['MB3'].l_um:g} um in {f['MB3'].nf}, M3 "
                     f"{f['M3'].w_um:g}/{f['M3'].l_um:g} um in {f['M3'].nf}, M1 {f['M1'].w_um:g}/{f['M1'].l_um:g} um "
                     f"in {f['M1'].nf}, CC {drawn_from.cc_w_um:g} x {drawn_from.cc_l_um:g} um, RZ "
                     f"{drawn_from.rz_l_um:g} um")
            body = wiring.text(wiring.read_extracted(args.extracted), _shown(args.extracted),
                               drawn_nets_um2(drawn_from), wiring.read_resistance(args.extracted), label)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(body)
            written = [out]
        elif args.command == "lef":
            from .layout.lef import write_tcl as write_lef_tcl
            written = write_lef_tcl(args.cell, args.build)
        elif args.command == "netlist" and _input_cell(args.spec) == "wicket_lowpass":
            from .design import LOWPASS_POINT
            from .lowpass_benches import write_lowpass
            from .sizing.lowpass import LowpassError
            try:
                written = write_lowpass(LOWPASS_POINT if args.design == DESIGN_POINT else args.design, args.spec,
                                        args.out)
            except LowpassError as err:
                raise DesignError(str(err)) from None
        elif args.command == "netlist":
            from .netlist import write_all
            written = write_all(args.design, args.spec, args.out)
        else:
            from .layout.magic import write_tcl
            written = write_tcl(args.design, args.out)
    except DesignError as err:
        print(f"wicket-sizer {args.command}: {err}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


def datasheet_command(args) -> int:
    from .handover import datasheet
    try:
        written = datasheet.write(args.out)
    except datasheet.DatasheetError as err:
        print(f"wicket-sizer datasheet: {err}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    if args.against is None:
        return 0
    problems = datasheet.compare(args.against, args.out)
    for line in problems:
        print(f"datasheet: {line}", file=sys.stderr)
    if problems:
        print(f"datasheet: {len(problems)} differences from {args.against}/datasheet.md: a change that moves a "
              f"figure needs `make datasheet` after its sign-off run", file=sys.stderr)
        return 1
    print(f"datasheet: every figure as in {args.against}/datasheet.md, within its printed rounding")
    return 0


def model_command(args) -> int:
    from .handover import model
    try:
        if args.command == "model":
            print(f"wrote {model.make_params()}")
            return 0
        points = model.check_points()
        lines, seconds = model.check(points=points)
        listed = model.read_misses()
        text = model.report(lines, seconds, points, listed)
    except model.ModelError as err:
        print(f"wicket-sizer {args.command}: {err}", file=sys.stderr)
        return 2
    model.REPORT.parent.mkdir(parents=True, exist_ok=True)
    model.REPORT.write_text(text)
    print(text)
    print(f"wrote {model.REPORT}")
    unlisted = [ln for ln in lines if not ln.ok and model.key(ln) not in listed]
    if unlisted:
        print(f"model-check: {len(unlisted)} figures out of tolerance and not listed: "
              + ", ".join(model.key(ln) for ln in unlisted), file=sys.stderr)
        return 1
    return 0


def case_file_cell(path: Path) -> str:
    """The cell a gyrator case file names (its top-level cell entry); a missing file, a garbled one or another
    cell raises ValueError."""
    import tomllib
    try:
        cell = tomllib.loads(Path(path).read_text()).get("cell")
    except FileNotFoundError:
        raise ValueError(f"{path}: no case file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise ValueError(f"{path}: not TOML ({err})") from None
    if cell not in ("cgcs_inductor", "nmos2_inductor"):
        raise ValueError(f"{path}: cell must be 'cgcs_inductor' or 'nmos2_inductor', not {cell!r}")
    return cell


def gyrator_command(args) -> int:
    """Size each case of the case file by its cell's sizing (the prediction check's own size_all: one set of tables
    and kit values a corner), and write each design point and netlist; exit 2 where a case is refused."""
    from .sizing.gyrator import GyratorError
    from .table.gyrator import CheckError
    try:
        cell = case_file_cell(args.cases)
    except ValueError as err:
        print(f"wicket-sizer gyrator: {err}", file=sys.stderr)
        return 2
    if cell == "nmos2_inductor":
        from .sizing import nmos2_inductor as sizing
        from .table.nmos2_inductor import size_all
    else:
        from .sizing import gyrator as sizing
        from .table.gyrator import size_all
    try:
        cases = sizing.load_cases(args.cases)
        if args.case is not None:
            cases = [c for c in cases if c.name == args.case]
            if not cases:
                raise GyratorError(f"{args.cases}: no case {args.case}")
        results = size_all(cases)
    except (GyratorError, CheckError) as err:
        print(f"wicket-sizer gyrator: {err}", file=sys.stderr)
        return 2
    for r in results:
        if r.sized is None:
            print(f"wicket-sizer gyrator: refused: {r.refusal}", file=sys.stderr)
            continue
        s, p = r.sized, r.sized.predicted
        path = sizing.write_point(s, args.out)
        path.with_name(path.name.replace(".design.json", ".spice")).write_text(sizing.render_cell(s, _shown(path)))
        if cell == "nmos2_inductor":
            i = s.design.currents_ua
            drawn = (f"I1 = I2 {i['I1']:.4g} uA, I3 {i['I3']:.4g} uA, C1 {s.c1_side_um:g} um, C3 {s.c3_side_um:g} um; "
                     f"b/a {s.rule['b_per_a']:.3g}")
        else:
            drawn = (f"I1 {r.case.i1_per_i2 * s.i2_ua:.4g} uA, I2 {s.i2_ua:.4g} uA, CX {s.cell.cx_side_um:g} um, CP "
                     f"{s.cell.cp_side_um:g} um")
        print(f"{r.case.label}: {drawn}; predicted f_R {p['f_r_hz'] / 1e6:.4g} MHz, Q_R {p['q_r']:.3g}, L_eq "
              f"{p['l_eq_h'] * 1e6:.4g} uH; wrote {_shown(path)}")
        for note in getattr(s, "notes", []):
            print(f"  note: {note}")
    return 2 if any(r.sized is None for r in results) else 0


# The corners that limit the window and the bandwidth, and the typical one.
TABLE_CORNERS = ("tt_27_3v3", "ss_125_3v0", "ff_125_3v0")


def load_cl_f(corners) -> float:
    """The load cl of the corners' parameters, one value for all of them."""
    from .grid import TableError
    cls = {dict(c.params).get("cl") for c in corners}
    if len(cls) != 1 or None in cls:
        raise TableError(f"the corners' load cl must be one value, not {cls}")
    return float(cls.pop())


def table_command(args) -> int:
    from .table.compare import CompareError
    from .table.follower import (bandwidth_table, bench_bandwidths, calculate_all, predicted_bandwidths, simulate,
                                 table, window_edges, window_table)
    from .corners import load_corners
    from .design import load_design, load_spec
    from .grid import TableError
    from .measure import MeasureError
    from .netlist import limit, write_all
    from .ngspice import NgspiceError
    from .sizing.follower import SizingError, read_inputs
    try:
        design, spec = load_design(args.design), load_spec(args.spec)
        known = load_corners()
        names = [n for n in args.corners.split(",") if n]
        unknown = [n for n in names if n not in known]
        if unknown or not names:
            raise TableError(f"no corner {', '.join(unknown) or '(none given)'} in the locked limits")
        corners = [known[n] for n in names]
        cl_f = load_cl_f(corners)
        # The table's own schematic and window bench, apart from build/netlist and build/benches (signoff's), so
        # that a table of another design point never overwrites the views signoff judges.
        written = write_all(args.design, args.spec, args.build / "reports" / "views")
        netlist = next(p for p in written if p.suffix == ".spice").resolve()
        bench = next(p for p in written if p.name == "window.sp")
        loop_bench = next(p for p in written if p.name == "loop.sp")
        window = spec["_window"]
        calc = calculate_all(design, corners, window, cl_f, limit("gain_min", "min"), limit("gain_max", "max"))
        sim = simulate(design, corners, window, netlist, bench, loop_bench, out=args.build / "reports" / "runs")
        text, misses = table(calc, sim, names,
                             f"{design.cell}: calculated against simulated (generated by `wicket-sizer table` from "
                             f"{args.design.name}, {args.spec.name} and the device tables; simulated column: ngspice "
                             f"on the schematic)")
        # The window's edges at every corner the engine holds (the specification's, and any [sizing] crossings):
        # the engine's predictions against the bench.
        from .sizing.follower import engine_corners
        every = engine_corners(spec, known)
        margin_v = read_inputs(spec, [c.name for c in every])[0].window_margin_v
        # The engine's own edge walk on the design given, its edges starting from the window's ends pushed out by the
        # margin as `size` walks them (from the middle at a corner where the gain there is out of its bars): for
        # the committed point the predictions `size` stored, for any other the design's own (design review DR-49).
        from .sizing.follower import edges_all
        gain_lo, gain_hi = limit("gain_min", "min"), limit("gain_max", "max")
        pushed = (window.vin_lo_v - margin_v, window.vin_hi_v + margin_v)
        predicted = edges_all(design, every, window, gain_lo, gain_hi, inside_v=pushed)
        again = [c for c in every if "failed" in predicted[c.name]]
        if again:
            predicted.update(edges_all(design, again, window, gain_lo, gain_hi))
        source = (f"the sizing engine's edge walk on {args.design.name} (wicket_sizer.sizing.follower.edges_all, "
                  "from the ends pushed out by the window margin, as `wicket-sizer size` stores them"
                  + (f"; from the middle at {', '.join(c.name for c in again)}" if again else "") + ")")
        sim_edges = window_edges(design, every, netlist, bench, out=args.build / "reports" / "runs")
        wtext, wmisses = window_table(predicted, sim_edges, [c.name for c in every], window.vin_lo_v,
                                      window.vin_hi_v, margin_v)
        text += (f"\n## The window at the {len(every)} corners the engine holds\n\nCalculated: {source}; "
                 f"simulated: the window bench on the schematic.\n\n" + wtext)
        # The bandwidth at every corner the engine holds and the ac bench's three window points: the engine's
        # small-signal model without the wiring allowance (a schematic figure) against the ac bench on the schematic.
        ac_bench = next(p for p in written if p.name == "ac.sp")
        bw_calc = predicted_bandwidths(design, every, window, cl_f)
        bw_sim = bench_bandwidths(design, every, netlist, ac_bench, out=args.build / "reports" / "runs")
        btext, bmisses = bandwidth_table(bw_calc, bw_sim, [c.name for c in every])
        text += (f"\n## The bandwidth at the {len(every)} corners the engine holds, at the window's three points\n\n"
                 "Calculated: the engine's small-signal model of the whole cell at the table solve, without the "
                 "wiring allowance; simulated: the ac bench on the schematic.\n\n" + btext)
    except (DesignError, TableError, NgspiceError, MeasureError, CompareError, SizingError, ValueError) as err:
        print(f"wicket-sizer table: {err}", file=sys.stderr)
        return 2
    out = args.out or args.build / "reports" / "follower_table.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"wrote {out}")
    return 0


def _shown(path: Path) -> str:
    """A path as the project names it: relative to the project's root where it lies inside."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _input_cell(path: Path) -> str | None:
    """The cell a specification input names (its top-level cell entry), or None where it can't be read."""
    import tomllib
    try:
        return tomllib.loads(Path(path).read_text()).get("cell")
    except (OSError, tomllib.TOMLDecodeError):
        return None


def size_lowpass_command(args) -> int:
    """`wicket-sizer size --spec designs/lowpass.toml`: the lowpass's engine (wicket_sizer.sizing.lowpass)."""
    import os
    from .corners import load_corners
    from .design import LOWPASS_POINT
    from .grid import TableError
    from .ngspice import NgspiceError
    from .pole_fit import PoleFitError
    from .sizing import lowpass as sizing
    from .sizing.nmos2_core import SizingError
    out = LOWPASS_POINT if args.out == DESIGN_POINT else args.out
    try:
        inputs = sizing.read_inputs(args.spec)
        corners = list(load_corners(sizing.LIMITS).values())
        result = sizing.size(inputs, corners, proof=not args.no_proof)
        spec_name = _shown(args.spec)
        text = sizing.design_point(result, inputs, f"by `wicket-sizer size --spec {spec_name}` from {spec_name}, the "
                                   "corners of the locked limits and the device tables; do not edit: change "
                                   f"{spec_name} or the engine")
    except (DesignError, TableError, NgspiceError, PoleFitError, SizingError, sizing.LowpassError, ValueError) as err:
        print(f"wicket-sizer size: {err}; nothing written", file=sys.stderr)
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, out)
    print("\n".join(result.log))
    for t, w, b in result.misses:
        print(f"predicted miss: {t} by {b:.4g} at {w}")
    for t, w, b in result.proof_misses:
        print(f"proof by ngspice, miss: {t} by {b:.4g} at {w}")
    print(f"wrote {out}")
    return 0


def size_command(args) -> int:
    import os
    if _input_cell(args.spec) == "wicket_lowpass":
        return size_lowpass_command(args)
    from .corners import load_corners
    from .design import load_design, load_spec
    from .grid import TableError
    from .netlist import limit
    from .ngspice import NgspiceError
    from .sizing import follower as sizing
    from .model import nmos2_core as model   # the core's device lookup, which every cell's model reads
    kept = model.TABLES_FOLDER
    try:
        if args.tables is not None:
            model.TABLES_FOLDER = args.tables
        spec = load_spec(args.spec)
        corners = sizing.engine_load(spec, sizing.engine_corners(spec, load_corners()))
        cl_f = load_cl_f(corners)
        window = spec["_window"]
        gain_lo, gain_hi = limit("gain_min", "min"), limit("gain_max", "max")
        recorded = None
        if args.proven and Path(args.proven).exists():
            import json
            try:
                recorded = json.loads(Path(args.proven).read_text()).get("proof", {}).get("refused")
            except (json.JSONDecodeError, AttributeError):
                raise DesignError(f"{args.proven}: not a design point whose proof record can be read") from None
        result = sizing.size(spec, window, corners, gain_lo, gain_hi, cl_f, spec_path=args.spec,
                             proof=not args.no_proof, recorded=recorded)
        spec_name = _shown(args.spec)
        text = sizing.design_point(result, window,
                                   f"by `wicket-sizer size` from {spec_name}, the corners of the locked limits "
                                   f"and the device tables; do not edit: change {spec_name} or the engine")
        v0 = None
        if args.v0 and args.v0.exists():
            v0 = sizing.predicted_worst(load_design(args.v0), corners, window, cl_f,
                                        wiring_f=dict(result.choices.wiring_f))
    except (DesignError, TableError, NgspiceError, sizing.SizingError, ValueError) as err:
        for line in getattr(err, "log", []):
            print(line, file=sys.stderr)
        print(f"wicket-sizer size: {err}; nothing written", file=sys.stderr)
        return 2
    finally:
        model.TABLES_FOLDER = kept
    args.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = args.out.with_name(args.out.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, args.out)
    print("\n".join(result.log))
    c = result.candidate
    print(f"chosen: I1 = I2 = {c.i1_ua:g} uA, I3 = {c.i3_ua:g} uA, CC {c.cc_side_um:g} x {c.cc_side_um:g} um, "
          f"RZ {c.rz_l_um:g} um; {c.density.label}")
    worst = sizing.worst_of(result.figures)
    for name, fig in (("chosen", worst), ("v0", v0)):
        if fig:
            print(f"{name}: predicted worst-corner bandwidth {fig['bw_mhz']:.1f} MHz, phase margin "
                  f"{fig['pm_deg']:.1f} deg, supply current {fig['idd_ua']:.1f} uA, offset |systematic| + 3 sigma "
                  f"{fig['vos_bound_mv']:.2f} mV")
    if result.schematic:
        for what, figs in (("after extraction (the wiring allowance)", result.figures),
                           ("on the schematic", result.schematic)):
            at = min(((f["bw_hz"][p], f"{n} ({p})") for n, f in figs.items() for p in sizing.AC_POINTS))
            print(f"chosen: predicted worst bandwidth {what}: {at[0] / 1e6:.1f} MHz at {at[1]}")
    if result.proof:
        at = min(((f["bw_mhz"][p], f"{n} ({p})") for n, f in result.proof.items() for p in sizing.AC_POINTS))
        pm = min(((f["pm_deg"][p], f"{n} ({p})") for n, f in result.proof.items() for p in sizing.AC_POINTS))
        print(f"chosen: proof by ngspice (schematic with the wiring's capacitors): worst bandwidth {at[0]:.1f} MHz at "
              f"{at[1]}, worst phase margin {pm[0]:.1f} deg at {pm[1]}; {len(result.proof_refused)} candidate(s) "
              "refused by the proof")
    if args.plot:
        plot = Path(args.plot)
        plot.parent.mkdir(parents=True, exist_ok=True)
        sizing.plot(result, result.targets, plot, v0)
        print(f"wrote {args.plot}")
    print(f"wrote {args.out}")
    return 0


def tables_command(args) -> int:
    import time
    from .grid import TableError, load_grid
    from .ngspice import NgspiceError
    try:
        grid = load_grid(args.grid)
        names = args.names or grid.names()
        for name in names:
            grid.parse(name)
        if args.list:
            print("\n".join(names))
            return 0
        from . import tables
        for k, name in enumerate(names, start=1):
            start = time.monotonic()
            path = Path(args.out) / f"{name}.npz"
            if args.plot and tables.built_on_grid(path, grid):
                print(f"table {k}/{len(names)} {name}: {path} is built on this grid; not run again", flush=True)
            else:
                print(f"table {k}/{len(names)} {name}: running ngspice", flush=True)
                path = tables.build(name, args.grid, args.out)
                print(f"table {k}/{len(names)} {name}: wrote {path} in {time.monotonic() - start:.1f} s", flush=True)
            if args.plot:
                print(f"table {k}/{len(names)} {name}: wrote {tables.plot(path, args.out / 'plots')}", flush=True)
    except (TableError, NgspiceError) as err:
        print(f"wicket-sizer tables: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
