"""The device-table grid (tables/grid.toml): reading it and naming its table files. No numpy here, so that the
Makefile can list the table targets before the project's packages are installed: `python3 -m wicket_sizer.grid`."""

from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GRID = ROOT / "tables" / "grid.toml"


class TableError(ValueError):
    """A grid, a table file or a lookup that can't be used; the message names the file or the bound."""


@dataclass(frozen=True)
class Grid:
    models: str
    finger_w_um: float
    lengths_um: tuple[float, ...]
    vgs_v: tuple[float, ...]
    vds_v: tuple[float, ...]
    vsb_v: tuple[float, ...]
    corners: tuple[str, ...]
    temps_c: tuple[int, ...]
    devices: dict[str, str]

    def names(self) -> list[str]:
        """Every table file's stem: {device}_{corner}_{temp}, temp as m40, 27, 125."""
        return [table_name(d, c, t) for d in self.devices for c in self.corners for t in self.temps_c]

    def parse(self, name: str) -> tuple[str, str, int]:
        """(device, corner, temperature) of a table's name."""
        for device in self.devices:
            for corner in self.corners:
                for temp in self.temps_c:
                    if table_name(device, corner, temp) == name:
                        return device, corner, temp
        raise TableError(f"{name!r} is no table of the grid (names look like {self.names()[0]})")


def table_name(device: str, corner: str, temp_c: int) -> str:
    return f"{device}_{corner}_{'m' if temp_c < 0 else ''}{abs(int(temp_c))}"


def load_grid(path: Path = GRID) -> Grid:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: grid not found") from None
    except tomllib.TOMLDecodeError as err:
        raise TableError(f"{path}: not readable as TOML ({err})") from None
    try:
        sweep = data["vgs_v"]
        count = round((sweep["stop"] - sweep["start"]) / sweep["step"])
        vgs = tuple(round(sweep["start"] + k * sweep["step"], 6) for k in range(count + 1))
        grid = Grid(
            models=str(data["models"]), finger_w_um=float(data["finger_w_um"]),
            lengths_um=tuple(float(v) for v in data["lengths_um"]), vgs_v=vgs,
            vds_v=tuple(float(v) for v in data["vds_v"]), vsb_v=tuple(float(v) for v in data["vsb_v"]),
            corners=tuple(str(c) for c in data["corners"]), temps_c=tuple(int(t) for t in data["temps_c"]),
            devices={name: str(entry["model"]) for name, entry in data["devices"].items()})
    except (KeyError, TypeError, ValueError, AttributeError, ZeroDivisionError) as err:
        raise TableError(f"{path}: missing or garbled entry ({err!r})") from None
    for name, values in (("vgs_v", grid.vgs_v), ("lengths_um", grid.lengths_um), ("vds_v", grid.vds_v),
                         ("vsb_v", grid.vsb_v)):
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
            raise TableError(f"{path}: {name} must rise strictly, with two values or more")
    if not grid.devices or not grid.corners or not grid.temps_c:
        raise TableError(f"{path}: devices, corners and temps_c must each name one or more")
    return grid


if __name__ == "__main__":
    print(" ".join(f"build/tables/{name}.npz" for name in load_grid().names()))
    sys.exit(0)
