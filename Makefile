# wicket-sizer build. `make` builds the device tables, sizes the follower (the committed design point, written again
# by `wicket-sizer size`), writes its views and its calculated-against-simulated table; `make test` runs everything CI
# runs: the layout's structure check, the table, the gyrator's prediction check, the Verilog-A model's check, pytest,
# then `signoff run signoff/follower.toml`, the window runs and the datasheet's check.
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELL := wicket_follower
DESIGN := designs/$(CELL).design.json
SPEC := designs/follower.toml
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The device tables: one Make target a file, so `make -j tables` shares the cores and a cut build resumes. They
# depend on the grid and on their own code only, never on a design point (design review DR-7).
TABLES := $(shell $(PYTHON) -m wicket_sizer.grid)
TABLE_CODE := tables/grid.toml wicket_sizer/grid.py wicket_sizer/tables.py wicket_sizer/ngspice.py wicket_sizer/design.py

NETLIST := build/netlist/$(CELL).spice
BENCHES := build/benches/dc.sp build/benches/ac.sp build/benches/window.sp build/benches/offset.sp \
           build/benches/loop.sp build/benches/tran.sp build/benches/noise.sp
TCL := build/layout/$(CELL).tcl
GDS := build/gds/$(CELL).gds
LEF := build/lef/$(CELL).lef

.PHONY: all venv tables size netlist layout lef datasheet datasheet-check model model-check structure table gyrator signoff window crossings crossing-attempts wiring test pytest clean lowpass-size lowpass-netlist lowpass-schematic lowpass-table lowpass-attempts
all: tables size netlist layout table

tables: $(VENV)/.installed
	@test -n "$(TABLES)" || { echo "tables/grid.toml names no table" >&2; exit 1; }
	@t=$$SECONDS; $(MAKE) --no-print-directory $(TABLES); \
	  echo "time: tables $$((SECONDS - t)) s for $(words $(TABLES)) files"
build/tables/%.npz: $(TABLE_CODE) | $(VENV)/.installed
	$(PY) -m wicket_sizer.cli tables $*

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else "wicket-sizer needs Python 3.11 or newer")'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# The sizing engine: designs/follower.toml (targets and sizing choices) and the device tables -> the design point,
# committed; the design-space plot goes to build/reports/. A phony target, never a prerequisite of the views: a size
# fault patches the committed design point and rebuilds with `make netlist layout`, which must not size it again.
size: tables
	@t=$$SECONDS; $(PY) -m wicket_sizer.cli size; echo "time: size $$((SECONDS - t)) s"

netlist: $(NETLIST) $(BENCHES)
$(NETLIST) $(BENCHES) &: $(DESIGN) $(SPEC) $(wildcard wicket_sizer/*.py wicket_sizer/templates/*.j2) $(VENV)/.installed
	$(PY) -m wicket_sizer.cli netlist

# Magic draws the cell and writes its GDS; then `wicket-sizer lef` reads the GDS's bounding box (klayout.db) and
# writes the Tcl with which Magic reads the GDS back and writes the LEF abstract with that outline (each pin on its
# labelled shape, all other metal an obstruction). lef/wicket_follower.lef is the committed copy, held to the built
# one by signoff's rebuilt check; `make lef` refreshes the built one.
layout: $(GDS) $(LEF)
lef: $(LEF)
$(TCL): $(DESIGN) $(wildcard wicket_sizer/layout/*.py) $(VENV)/.installed
	$(PY) -m wicket_sizer.cli layout
$(GDS) $(LEF) &: $(TCL)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it names the folder that holds sky130A" >&2; exit 1; }
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $(TCL) </dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s $(GDS) || { echo "magic wrote no $(GDS); see build/layout/magic.log" >&2; exit 1; }
	$(PY) -m wicket_sizer.cli lef --cell $(CELL)
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/$(CELL).lef.tcl </dev/null > build/layout/magic_lef.log 2>&1 || { tail -20 build/layout/magic_lef.log >&2; exit 1; }
	@test -s $(LEF) || { echo "magic wrote no $(LEF); see build/layout/magic_lef.log" >&2; exit 1; }

# The structure check (wicket_sizer/layout/check.py, klayout.db): the guard rings, and each matched pair's island,
# dummies and common centroid, read from the GDS and the design point alone; each rule printed with PASS or FAIL, and
# the layout's picture with what it found marked, build/reports/wicket_follower_layout.png. Exits non-zero on a FAIL.
structure: layout
	@t=$$SECONDS; $(PY) -m wicket_sizer.layout.check; echo "time: structure $$((SECONDS - t)) s"

# The input window seen at the two limiting corners on the extracted netlist (design review DR-1).
# One `signoff sim` for both corners: each call empties build/signoff/follower.sim.window first, and the datasheet
# reads both corners' runs there.
window: netlist layout
	signoff sim signoff/follower.toml window --corner ss_m40_3v0,ff_125_3v0 | grep '^window'

# The lowpass (wicket_lowpass, Section 3.1.2 of the dissertation): sized by the engine from designs/lowpass.toml into
# the committed design point (a phony target, as `make size`), its schematic and benches under build/, every bench on
# the schematic at the 13 corners with the generated report docs/lowpass_schematic.md, and its
# calculated-against-simulated table. The layout and the extracted sign-off are not built yet (signoff/pending).
LP_INPUT := designs/lowpass.toml
LP_DESIGN := designs/wicket_lowpass.design.json
LP_NETLIST := build/netlist/wicket_lowpass.spice
LP_BENCHES := $(addprefix build/benches/lowpass/,tune.sp dc.sp offset.sp tran.sp noise.sp)
LP_RUNINFO := build/signoff/lowpass_runinfo.txt
LP_REPORT ?= docs/lowpass_schematic.md
LP_TABLE ?= docs/lowpass_table.md

lowpass-size: tables
	@t=$$SECONDS; $(PY) -m wicket_sizer.cli size --spec $(LP_INPUT); echo "time: lowpass size $$((SECONDS - t)) s"

lowpass-netlist: $(LP_NETLIST) $(LP_BENCHES)
$(LP_NETLIST) $(LP_BENCHES) &: $(LP_DESIGN) $(LP_INPUT) $(wildcard wicket_sizer/*.py wicket_sizer/templates/*.j2) $(VENV)/.installed
	$(PY) -m wicket_sizer.cli netlist --spec $(LP_INPUT)

# signoff sim exits 1 where a row is missed on the schematic and 2 where it can't run; a run that printed no figure
# fails the report (wicket_sizer.lowpass_report), which reads every corner's figures.
lowpass-schematic: lowpass-netlist
	@t=$$SECONDS; for b in tune dc tran noise offset; do \
	  rc=0; signoff sim signoff/lowpass.toml $$b --schematic > build/lowpass_sim_$$b.log 2>&1 || rc=$$?; \
	  grep -v "^$$b " build/lowpass_sim_$$b.log || true; \
	  [ $$rc -le 1 ] || { echo "signoff sim signoff/lowpass.toml $$b could not run (exit $$rc)" >&2; exit 1; }; \
	done; \
	{ echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' (working tree dirty)')"; \
	  echo "design point: $(LP_DESIGN)"; \
	  echo "commands: make lowpass-schematic, that is signoff sim signoff/lowpass.toml BENCH --schematic for BENCH in tune dc tran noise offset, then python -m wicket_sizer.lowpass_report"; \
	} > $(LP_RUNINFO); \
	$(PY) -m wicket_sizer.lowpass_report --out $(LP_REPORT); echo "time: lowpass schematic $$((SECONDS - t)) s"

# The recorded attempts at the rows the lowpass misses on the schematic (wicket_sizer/lowpass_attempts.py, outside
# CI): docs/lowpass_attempts.md.
lowpass-attempts: lowpass-netlist
	@t=$$SECONDS; $(PY) -m wicket_sizer.lowpass_attempts; echo "time: lowpass attempts $$((SECONDS - t)) s"

# The calculated-against-simulated table (wicket_sizer/table/lowpass.py) from the runs `make lowpass-schematic` left.
lowpass-table:
	@t=$$SECONDS; $(PY) -m wicket_sizer.table.lowpass --out $(LP_TABLE); echo "time: lowpass table $$((SECONDS - t)) s"

# The calculated-against-simulated table at tt_27_3v3, ss_125_3v0 and ff_125_3v0: the device tables and the
# equations against ngspice on the schematic; build/reports/follower_table.md (its own schematic and window bench go
# to build/reports/views). Misses are printed, never dropped.
table: tables
	@t=$$SECONDS; $(PY) -m wicket_sizer.cli table; echo "time: table $$((SECONDS - t)) s"

# The dc, ac, loop and tran benches once at each of the 16 crossings that the specification's ranges allow and its
# corners do not hold (ss with res/cap low, ff with res/cap high, sf, fs; 3.0 and 5.5 V; -40 and 125 C), on the
# extracted netlist: `signoff sim signoff/crossings.toml BENCH` a bench, judged against the locked gain_min, gain_max,
# supply_current, bandwidth, phase_margin and thd rows, with the engine's predicted margin beside the loop bench's;
# docs/crossings.md. Outside CI: no prerequisite of all or test. A missed row is listed, not a failure.
crossings: netlist layout
	@t=$$SECONDS; $(PY) -m wicket_sizer.crossings.follower; echo "time: crossings $$((SECONDS - t)) s"

# The sizing engine holding the crossings ([sizing] crossings) with the choices of each attempt of
# wicket_sizer/crossings/follower.py (ATTEMPTS), from its predictions without the proof; docs/crossing_attempts.md.
# Outside CI: a refusal is a recorded attempt, not a failure.
crossing-attempts: tables
	@t=$$SECONDS; $(PY) -m wicket_sizer.crossings.follower --attempts; echo "time: crossing-attempts $$((SECONDS - t)) s"

# The sizing engine's wiring allowance (designs/wicket_follower.wiring.toml, committed): the drawn cell's
# capacitances between each two nets, from signoff's RC extraction of the current layout, with each net's drawn wire
# area; the engine scales it to any other point by those areas. Outside CI: a refit to the committed layout, after
# which `make size` may choose another point.
wiring: netlist layout
	signoff sim signoff/follower.toml ac --corner tt_27_3v3 | grep '^ac'
	$(PY) -m wicket_sizer.cli wiring build/signoff/follower.sim.ac/spec/ac/tt_27_3v3/cells.spice

signoff: netlist layout
	signoff run signoff/follower.toml

# The Verilog-A model (handover/wicket_follower.va; wicket_sizer/handover/model.py). `make model`, outside CI (a refit
# after a design change): signoff's extraction, the characterisation at the specification's 13 corners and the fit,
# handover/wicket_follower_params.spice (committed). `make model-check`, in `make test`: OpenVAF compiles the model
# into build/handover/wicket_follower.osdi, and the dc, ac, loop and offset benches run with the extracted netlist
# and with the model at six points; build/reports/model_check.md. Exits non-zero on a figure out of its tolerance
# that tests/cases/model_check_misses.txt does not list.
EXTRACTED := build/extracted/$(CELL).spice
$(EXTRACTED): $(NETLIST) $(GDS)
	signoff extract signoff/follower.toml
model: netlist layout $(EXTRACTED)
	@t=$$SECONDS; $(PY) -m wicket_sizer.cli model; echo "time: model $$((SECONDS - t)) s"
model-check: netlist layout $(EXTRACTED)
	@t=$$SECONDS; $(PY) -m wicket_sizer.cli model-check; echo "time: model-check $$((SECONDS - t)) s"

# The datasheet (wicket_sizer/handover/datasheet.py): docs/datasheet.md and its plots under docs/datasheet/, from the
# last `make signoff` (build/signoff/follower: report.json, spec/values.csv, the benches' outputs) and `make window`
# on the same extraction; both are committed. `make datasheet-check` writes it again under build/datasheet/ and
# fails where a figure differs from the committed one beyond its printed rounding (CI runs it after signoff).
datasheet:
	@t=$$SECONDS; $(PY) -m wicket_sizer.cli datasheet --out docs; echo "time: datasheet $$((SECONDS - t)) s"
datasheet-check:
	@t=$$SECONDS; rm -rf build/datasheet; $(PY) -m wicket_sizer.cli datasheet --out build/datasheet --against docs; \
	  echo "time: datasheet check $$((SECONDS - t)) s"

# Both active inductors' prediction check (wicket_sizer/table/inductors.py, with each cell's part in table/gyrator.py
# and table/nmos2_inductor.py): each case of
# tests/cases/gyrator_cgcs.toml and tests/cases/gyrator_nmos2.toml sized at its corner, its port impedance swept in
# ngspice (one thread a run) and fitted to the equivalent circuit, and the acceptance judged for each cell and over
# both; build/reports/gyrator_cgcs.md and gyrator_nmos2.md. Exits non-zero when an acceptance fails. The tables are
# order-only: a fault copy (qr_swap) uses the built ones as they are.
gyrator: | $(TABLES) $(VENV)/.installed
	@t=$$SECONDS; $(PY) -m wicket_sizer.table.inductors; echo "time: gyrator $$((SECONDS - t)) s"

# pytest in four groups run at once (the engine's second sizing with the two concurrent size runs, the other sizing
# tests, the Monte Carlo tests, the rest), each printing its ten slowest tests: one process would leave the cores
# idle during the single-thread ngspice runs (design review DR-51). A group is a comma-separated list of pytest
# arguments. The two concurrent size runs (95 s in the CI of 2622220) sit with the second sizing (224 s) so that
# the sizing tests' group (383 s there, the longest) is shorter.
TWO_RUNS := tests/test_sizing.py::test_two_size_runs_at_once_agree_and_write_only_their_paths
PYTEST_GROUPS := tests/test_reproducible.py,$(TWO_RUNS) tests/test_sizing.py,--deselect=$(TWO_RUNS) tests/test_offset.py \
                 tests,--ignore=tests/test_reproducible.py,--ignore=tests/test_sizing.py,--ignore=tests/test_offset.py

test: tables netlist layout structure table gyrator model-check
	@$(MAKE) --no-print-directory pytest
	t=$$SECONDS; signoff run signoff/follower.toml; echo "time: signoff run $$((SECONDS - t)) s"
	t=$$SECONDS; $(MAKE) --no-print-directory window; echo "time: window $$((SECONDS - t)) s"
	$(MAKE) --no-print-directory datasheet-check
	$(MAKE) --no-print-directory lowpass-schematic LP_REPORT=build/reports/lowpass_schematic.md
	cat build/reports/lowpass_schematic.md
	$(MAKE) --no-print-directory lowpass-table LP_TABLE=build/reports/lowpass_table.md

# pytest alone, as `make test` runs it (after the steps whose outputs some tests read: the table's runs, the
# extraction of model-check).
pytest:
	@t=$$SECONDS; rm -rf build/pytest; mkdir -p build/pytest; pids=(); n=0; \
	for g in $(PYTEST_GROUPS); do \
	  n=$$((n + 1)); \
	  $(PY) -m pytest -q -p no:cacheprovider --durations=10 $$(tr , ' ' <<< $$g) > build/pytest/group$$n.log 2>&1 & \
	  pids+=($$!); \
	done; \
	fail=0; for p in $${pids[@]}; do wait $$p || fail=1; done; \
	n=0; for g in $(PYTEST_GROUPS); do n=$$((n + 1)); echo "== pytest $$(tr , ' ' <<< $$g)"; cat build/pytest/group$$n.log; done; \
	echo "== the ten slowest test stages of all groups (s)"; \
	grep -hE '^[0-9.]+s (setup|call|teardown) ' build/pytest/group*.log | sort -rn | head -10; \
	echo "time: pytest $$((SECONDS - t)) s ($(words $(PYTEST_GROUPS)) groups at once)"; exit $$fail

clean:
	rm -rf build
