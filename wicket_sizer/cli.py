"""wicket-sizer: tables | netlist | layout. Each subcommand says what it wrote; a bad input exits 2 and writes nothing."""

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
                   help="also write gm/ID, gm/gds and fT plots of the tables as PNG under OUT/plots/")
    p.add_argument("--list", action="store_true", help="print the tables' names and build nothing")
    p = sub.add_parser("netlist", help="write the schematic netlist and the benches under build/")
    p.add_argument("--design", type=Path, default=DESIGN_POINT)
    p.add_argument("--spec", type=Path, default=SPEC_INPUT)
    p.add_argument("--out", type=Path, default=ROOT / "build")
    p = sub.add_parser("layout", help="write the Magic Tcl that draws the cell, under build/layout/")
    p.add_argument("--design", type=Path, default=DESIGN_POINT)
    p.add_argument("--out", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    try:
        if args.command == "tables":
            return tables_command(args)
        if args.command == "netlist":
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
