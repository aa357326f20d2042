"""wicket-sizer: netlist | layout. Each subcommand says what it wrote; a bad input exits 2 and writes nothing."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .design import DESIGN_POINT, SPEC_INPUT, DesignError, ROOT


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="wicket-sizer", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("netlist", help="write the schematic netlist and the benches under build/")
    p.add_argument("--design", type=Path, default=DESIGN_POINT)
    p.add_argument("--spec", type=Path, default=SPEC_INPUT)
    p.add_argument("--out", type=Path, default=ROOT / "build")
    p = sub.add_parser("layout", help="write the Magic Tcl that draws the cell, under build/layout/")
    p.add_argument("--design", type=Path, default=DESIGN_POINT)
    p.add_argument("--out", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    try:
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


if __name__ == "__main__":
    sys.exit(main())
