# Review table

One row for each finding of the design review of the architecture (DR-1 to DR-11), with the test or run that
covers it now, or the step that will build it. "Step" numbers are those of the architecture's section 1.

| finding | what it asks | covered now by | still to build |
|---|---|---|---|
| DR-1 the fixed 1 V window may not fit all 13 corners | both window edges at all 13 corners; range won in the circuit | the dc bench's `gain_min` and `gain_max` rows at every corner in `signoff run`; the window bench (`make window`: the input range of in-bar gain on the extracted netlist at ss_m40_3v0 and ff_125_3v0, or at every corner with `signoff sim signoff/follower.toml window`); the v0 design point moved M1/M2 to low overdrive, MB0..MB3 to L = 4 um and M3/M4 to L = 1.5 um for the window | the sizing's window table at 13 corners (step 3) |
| DR-2 a window chosen by the sizing moves with every fault | the window is an input in designs/follower.toml; benches read it | tests/test_netlist.py: `test_benches_take_the_window_from_the_specification_input`, `test_window_moved_in_the_specification_input_moves_the_benches`, `test_bad_window_fails` | the m4_half fault (step 4a) |
| DR-3 Miller compensation breaks Eqs. 2.99 and 2.100 | the follower's calculated column from the extension of Eq. 2.99 with CC-RZ; Eq. 2.100 kept for CC = 0; `nmos2_inductor` netlist without CC | the schematic carries CC and RZ (tests/test_netlist.py `test_sns_reaches_only_m1_gate_and_mim_top_plate_first`) | Tables 2-3 and 2-4 reproduced and the follower table with CC (step 3); `nmos2_inductor` (step 5b) |
| DR-4 the qr_swap fault sits on the tolerance edge | five CG-CS cases with g_m1/g_m2 >= 2.5 and five <= 0.4; a count rule | not built | step 5a, with the qr_swap fault |
| DR-5 offset judged only at mid-window | offset rows at the middle and both ends from the same Monte Carlo | the locked rows `offset`, `offset_low_end`, `offset_high_end` stand in signoff/pending | the Monte Carlo bench (step 4a) |
| DR-6 the device-table budget was too small | the stated grid, float32, one Make target a file | tables/grid.toml (the stated grid; tests/test_tables.py `test_grid_of_the_project`); one Make target a file, float32 in wicket_sizer/tables.py; `make tables` and .ci/run print the build's time | |
| DR-7 a fault or design edit could rebuild the tables | tables depend only on tables/grid.toml and their code | tests/test_tables.py `test_design_edits_rebuild_no_table` (`make -n -W` the design point and designs/follower.toml, then `netlist layout`: no table run) | |
| DR-8 the first step held four steps | step 1 is the follower v0 with the dc and ac benches only | this step: design point written directly, netlist, layout, dc and ac benches, fb_open | |
| DR-9 corner closure allowed few whole passes | iterate on the schematic at the limiting corners; one extracted pass in the background | `signoff sim signoff/follower.toml BENCH --schematic` was the design loop of step 1; one whole `signoff run` per landing in CI | |
| DR-10 re-simulation after RC extraction | the cell's `parasitics = "rc"` | signoff/follower.toml, `[[cell]] parasitics = "rc"` | |
| DR-11 i(VDD) is negative | `dc.idd_ua` printed as -i(VDD), the largest over the window; a case at 601 uA | tests/test_benches.py `test_dc_supply_current_is_the_largest_draw_printed_positive` (601 uA at either end of the window) | |
