# wicket-sizer

wicket-sizer sizes gyrator and follower cells on the SKY130 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5) from the design equations of the dissertation "Design of Radio-Frequency Filters
and Oscillators in Deep-Submicron CMOS Technology", and proves every prediction in batch ngspice. Its first
block is `wicket_follower`, the all-NMOS-II precision follower (Section 2.8.1 of the dissertation), for sensor
chips that run from 3.0 V to 5.5 V and -40 C to 125 C.

## Two commands on a fresh machine

    make          # Python packages into .venv, the device tables, the follower's netlist, benches and layout,
                  # and its calculated-against-simulated table (build/reports/follower_table.md)
    make test     # everything CI runs: the table, pytest, then `signoff run signoff/follower.toml`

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
| wicket_sizer/ | the Python package: design point reading, netlist and bench templates (Jinja2), the Magic Tcl writer, the device tables and their lookup |
| wicket_sizer/equations/follower.py | the follower's equations (Section 2.8 of the dissertation, Eqs. 2.76 to 2.100) and the project's extension of Eq. 2.99 with the CC-RZ branch and the local loop |
| wicket_sizer/operating_point.py | the follower's DC operating point and small-signal figures from the device tables, without ngspice |
| wicket_sizer/calculated.py, simulated.py, compare.py | the two columns of the follower's table and the table itself (`wicket-sizer table`) |
| wicket_sizer/corners.py, kit_values.py | the specification's corners as ngspice headers; the kit's resistor and MIM values at a corner from ngspice |
| build/ | everything generated (device tables, netlist, benches, Tcl, GDS, signoff's runs); never committed |
| signoff/follower.toml | the sign-off configuration: the cell, the benches and the faults; it includes the locked limits |
| signoff/pending | the open items: every row not met yet and every part not built yet; CI prints it |
| tests/ | pytest tests; tests/faults holds the deliberate test bugs that signoff plants; tests/fixtures holds files cut from elsewhere (Table 2-3 of the dissertation, with the command that cut it) |
| doc/design_review.rst | the design review's findings: failing case, severity, fix, and the test or run that covers each |

## Device tables

`make -j tables` runs one ngspice deck a device (nfet_g5v0d10v5, pfet_g5v0d10v5), process corner (tt, ss, ff,
sf, fs) and temperature (-40, 27, 125 C): 30 files build/tables/{device}_{corner}_{temp}.npz, each holding
ID, gm, gds, gmbs, Vth, VDSsat, Cgg, Cgs, Cgd, Cdb and Cjd (drain junction) of one 10 um finger at every length, VGS, VDS and VSB of
tables/grid.toml, in float32. `wicket-sizer tables --plot` also draws gm/ID, gm/gds and fT curves under
build/tables/plots/. The lookup (wicket_sizer/tables.py) answers any quantity, and VGS, at a gm/ID, L, VDS and
VSB, and refuses a point outside the grid. Only the grid and the table code rebuild the tables; no design edit
does.

## The follower's table

`make table` (`wicket-sizer table`) holds every prediction of the equations against ngspice on the schematic at
tt_27_3v3, ss_125_3v0 and ff_125_3v0, in the style of Tables 2-1 and 2-3 of the dissertation: the calculated
column comes from the device tables (the operating point solved from the branch currents) and the equations; the
simulated column from three ngspice runs a corner (operating point with a DC sweep and an AC run, the local loop
M1-M4 alone, and the window bench). Each row gives both figures, the difference in % and the equation; a row more
than 15 % off is a miss, printed under the table with its figures, and the table ends with the count of misses.
The table is a report, not a gate: its misses do not fail the build. The engine keeps to the grid's lengths; a
design point with another length is refused.

## Open items

`signoff/pending` lists what is not met or not built yet; `.ci/run` prints it at the end of every run. No
release is cut while it holds a row.
