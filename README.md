# wicket-sizer

wicket-sizer sizes gyrator and follower cells on the SKY130 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5) from the design equations of the dissertation "Design of Radio-Frequency Filters
and Oscillators in Deep-Submicron CMOS Technology", and proves every prediction in batch ngspice. Its first
block is `wicket_follower`, the all-NMOS-II precision follower (Section 2.8.1 of the dissertation), for sensor
chips that run from 3.0 V to 5.5 V and -40 C to 125 C.

## Two commands on a fresh machine

    make          # Python packages into .venv, the device tables, then the follower's netlist, benches and layout
    make test     # everything CI runs: pytest, then `signoff run signoff/follower.toml`

`.ci/run` installs what both use and runs `make test`.

## Tools the project needs

- `signoff`, the sign-off command installed on the machine. It judges the follower: the kit's DRC and Magic's
  rules, LVS, RC extraction, every row of the locked specification (signoff/follower.limits.toml) after
  extraction at its 13 corners, the committed views and the planted faults. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure stands in signoff/pending.
- ngspice 45, Magic 8.3 and netgen, KLayout, and the sky130A process kit under `$PDK_ROOT`.
- Python 3.11 or newer; the packages (numpy, scipy, jinja2, matplotlib; pytest for tests) come from PyPI
  into .venv.

## What is where

| path | what |
|---|---|
| tables/grid.toml | the device-table grid: lengths, VGS, VDS and VSB points, corners and temperatures |
| designs/follower.toml | the specification input, written directly: supplies, load, the fixed 1.0 V input window |
| designs/wicket_follower.design.json | the design point: every W, L, finger count, R and C (written directly until the sizing engine exists; its first line says so) |
| wicket_sizer/ | the Python package: design point reading, netlist and bench templates (Jinja2), the Magic Tcl writer |
| build/ | everything generated (device tables, netlist, benches, Tcl, GDS, signoff's runs); never committed |
| signoff/follower.toml | the sign-off configuration: the cell, the benches and the faults; it includes the locked limits |
| signoff/pending | the open items: every row not met yet and every part not built yet; CI prints it |
| tests/ | pytest tests; tests/faults holds the deliberate test bugs that signoff plants |
| docs/review.md | the design review's findings and the test or run that covers each |

## Device tables

`make -j tables` runs one ngspice deck a device (nfet_g5v0d10v5, pfet_g5v0d10v5), process corner (tt, ss, ff,
sf, fs) and temperature (-40, 27, 125 C): 30 files build/tables/{device}_{corner}_{temp}.npz, each holding
ID, gm, gds, gmbs, Vth, VDSsat, Cgg, Cgs, Cgd, Cdb and Cjd (drain junction) of one 10 um finger at every length, VGS, VDS and VSB of
tables/grid.toml, in float32. `wicket-sizer tables --plot` also draws gm/ID, gm/gds and fT curves under
build/tables/plots/. The lookup (wicket_sizer/tables.py) answers any quantity, and VGS, at a gm/ID, L, VDS and
VSB, and refuses a point outside the grid. Only the grid and the table code rebuild the tables; no design edit
does.

## Open items

`signoff/pending` lists what is not met or not built yet; `.ci/run` prints it at the end of every run. No
release is cut while it holds a row.
