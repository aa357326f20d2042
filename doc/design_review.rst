Design review table
===================

One row for each finding of the design review of the architecture (2026-12-22), DR-1 to DR-11, and for each
later finding, DR-12 on: the failing case, its severity, the fix or the reason for none, the test or run that
covers it now, and what is still to build. "Step" numbers are those of the architecture's section 1; equation,
table and section numbers are those of the dissertation "Design of Radio-Frequency Filters and Oscillators in
Deep-Submicron CMOS Technology". Severity is high where a binding row or a fault could pass wrongly or the CI
bound could be missed, medium where a figure or a budget could be wrong without a false pass, low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 22 7 21 22 16

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by (test or run)
     - Still to build
   * - DR-1. The fixed 1 V input window may not fit all 13 corners.
     - The bottom edge (M4 out of saturation) is worst at ss, -40 C and the top edge (M1/M2 out of saturation)
       at ff, 125 C; the common window is estimated at 0.7 to 0.8 V, so ``gain_min`` and THD fail at one end.
     - high
     - Both edges computed at all 13 corners, failing below 1.0 V; range is won in the circuit (low Vov2, body
       effect through RS1/RS2, lengths), never by a narrower or per-corner window.
     - The dc bench's ``gain_min`` and ``gain_max`` rows at every corner in ``signoff run``; the window bench
       (``make window``: the input range of in-bar gain on the extracted netlist at ss_m40_3v0 and ff_125_3v0,
       or at every corner with ``signoff sim signoff/follower.toml window``); the v0 design point moved M1/M2
       to low overdrive, MB0..MB3 to L = 4 um and M3/M4 to L = 1.5 um for the window. ``make table`` predicts
       both edges from the device tables (gain in the bars, and M4 or M1/M2 at VDSsat) at tt_27_3v3,
       ss_125_3v0 and ff_125_3v0 beside the window bench; tests/test_operating_point.py
       ``test_window_edges_against_the_window_bench`` holds them within 0.1 V at tt_27_3v3.
     - The sizing's window table at 13 corners (step 3b).
   * - DR-2. A window chosen by the sizing moves with every fault and hides ``m4_half``.
     - ``m4_half`` halves W4; a window re-derived from the raised Vdsat4 shifts with it, the benches sweep the
       shifted window and ``gain_min`` passes.
     - high
     - The window is an input written in designs/follower.toml; the sizing checks it and never writes it, and
       the benches read it from there.
     - tests/test_netlist.py: ``test_benches_take_the_window_from_the_specification_input``,
       ``test_window_moved_in_the_specification_input_moves_the_benches``, ``test_bad_window_fails``.
     - The ``m4_half`` fault (step 4a).
   * - DR-3. Miller compensation breaks Eqs. 2.99 and 2.100 for the built circuit.
     - With CC from OUT to v3, Eq. 2.100 predicts f_p near 300 MHz and Q_p near 25 for a cell at 60 to 100 MHz
       with Q under 1; in inductor mode CC bridges the port and L_eq is 5 to 30 times Eq. 2.108.
     - high
     - The follower's calculated column extends Eq. 2.99 with the CC-RZ branch; Eq. 2.100 is kept for CC = 0;
       the inductor cases use a separate ``nmos2_inductor`` netlist without CC (Section 2.8.6).
     - The schematic carries CC: tests/test_netlist.py
       ``test_sns_reaches_only_m1_gate_and_mim_top_plate_first`` (CC's top plate on RZ's node ncc, the other
       on OUT); RZ is counted among the ten devices of ``test_device_count_and_kinds``, not checked by name.
       Table 2-3's calculated column reproduced from its component values
       (tests/test_equations_follower.py ``test_table_2_3_calculated_column_reproduced``); the CC-RZ extension
       against its node equations and an ngspice run of the same linear circuit
       (``test_extension_against_ngspice``); the follower table (``make table``) with the extension's
       bandwidth, f_p, Q_p and H_0 beside the AC run.
     - Table 2-4 reproduced from its component values (step 5b); ``nmos2_inductor`` (step 5b).
   * - DR-4. The ``qr_swap`` fault sits on the tolerance edge.
     - At g_m1/g_m2 = 1.4 the swap scales Q_R by 0.714, so a prediction already 10 % high lands 21 % off,
       inside the 25 % tolerance; and a listed miss still exits 0.
     - high
     - At least five CG-CS cases with g_m1/g_m2 >= 2.5 and five <= 0.4, hand figures in the case file; Q_R
       judged by a count rule (within 25 % on at least 80 %) that exits non-zero.
     - tests/cases/gyrator_cgcs.toml: 17 cases, five at gm1/gm2 of 3 to 3.36 and five at 0.333 to 0.343 at
       tt_27_3v3 (their hand figure gm1_per_gm2 in the file, which its reader holds to the inputs within 1 %), 16
       unequal-gm cases with their corners (14 sized, 2 refused, DR-44); ``make gyrator`` exits 1 unless Q_R is
       within 25 % on 80 % of them (tests/test_gyrator.py ``test_q_r_is_judged_on_the_unequal_gm_cases_only``, ratios 2.5 and 0.4 at the
       bounds and 2.49 and 0.41 past them, both orders; ``test_acceptance_count_just_past_the_share``, 8 and 7 of
       10). The ``qr_swap`` [[fault]] (command ``make gyrator``): on a patched copy, 0 of the 16 within 25 %.
     - The all-NMOS-II cases (step 5b) join the count.
   * - DR-5. Offset judged only at mid-window, where it is smallest.
     - Near the window's top, M1/M2 close to triode pass the M3/M4 mismatch into Vout - Vin about 30 times more
       than at mid-window: 12 mV in the middle can exceed 20 mV at an end.
     - high
     - Offset rows at the middle and both ends (``offset``, ``offset_low_end``, ``offset_high_end``) from the
       same Monte Carlo runs.
     - The three locked rows stand in signoff/pending.
     - The Monte Carlo bench (step 4a).
   * - DR-6. The device-table budget was 2.5 to 4.5 times too small.
     - VGS in 20 mV, VDS in 0.1 V and 6 to 11 VSB values made 50 to 90 s a run, 12 to 22 minutes for the 30
       runs on 2 cores, and CI past 60 minutes; float64 files of 1.6 to 2.9 GB went into every fault copy.
     - medium
     - A stated grid, float32, one Make target a file, and the build's time printed at every run.
     - tables/grid.toml holds 19 VDS values (8 at or below 0.5 V, at most 0.5 V apart above 1 V, up to 5.5 V),
       checked by tests/test_tables.py ``test_grid_of_the_project``; one Make target a file (Makefile), float32
       in wicket_sizer/tables.py; ``make tables`` and .ci/run print the build's time.
     - Nothing.
   * - DR-7. A fault or a design edit could rebuild the tables.
     - A patch to designs/follower.toml, upstream of the tables, re-runs all 30 table runs in each fault copy:
       10 to 45 more minutes of CI.
     - medium
     - The tables depend only on tables/grid.toml and their own code; size faults patch the design point and
       rebuild with ``make netlist layout``.
     - tests/test_tables.py ``test_design_edits_rebuild_no_table`` (``make -n -W`` the design point and
       designs/follower.toml, then ``netlist layout``: no table run).
     - Nothing.
   * - DR-8. The first step held four steps.
     - A step 1 built from ``make size`` needs the tables, the sizing, six benches and the layout generator
       before any signoff run: three to four times a step's three hours.
     - low
     - Step 1 is the follower v0 from a design point written directly, with the dc and ac benches only; step 4
       is split into dc and ac closure, step 5 into one cell each.
     - Step 1: design point written directly, netlist, layout, dc and ac benches, ``fb_open``.
     - Nothing.
   * - DR-9. Corner closure allowed only a handful of whole passes.
     - One whole pass is about 600 runs, 13 to 14 minutes on 2 cores, so three hours hold 6 to 10 passes.
     - low
     - Iterate on the schematic at the limiting corners; run one whole extracted pass in the background as the
       step's gate.
     - ``signoff sim signoff/follower.toml BENCH --schematic`` was the design loop of step 1; one whole
       ``signoff run`` per landing in CI.
     - Nothing.
   * - DR-10. Re-simulation after RC extraction.
     - Requirement 4 asks for re-simulation after RC extraction, while signoff's default extracts capacitance
       only (``parasitics = "c"``).
     - high
     - The cell is configured with ``parasitics = "rc"``.
     - signoff/follower.toml, ``[[cell]] parasitics = "rc"``.
     - Nothing.
   * - DR-11. ngspice's i(VDD) is negative.
     - A bench that prints i(VDD) raw and takes its largest value picks the smallest draw, so the supply-current
       row could pass wrongly.
     - high
     - ``dc.idd_ua`` is printed as -i(VDD), the largest over the window.
     - tests/test_benches.py ``test_dc_supply_current_is_the_largest_draw_printed_positive`` (601 uA at either
       end of the window).
     - Nothing.
   * - DR-12. The device-table grid stopped at VDS 5.0 V with nothing between 2.5 and 5.0 V.
     - At VDD = 5.5 V, MB3 and M3 sit at 3 V and more, so the lookup interpolated linearly across 2.5 V of VDS.
     - medium
     - The grid runs to 5.5 V with at most 0.5 V between points above 1 V (19 VDS values).
     - tests/test_tables.py ``test_grid_of_the_project``.
     - Nothing.
   * - DR-13. Between grid lengths the lookup is linear in L.
     - At L = 1.2 um (nfet, tt, 27 C, VGS 1.2 V, VDS 1.5 V, VSB 0.5 V) it gave gm 237.2 uS where ngspice gives
       221.4 uS (+7.1 %).
     - medium
     - The engine keeps to grid lengths: the operating-point solver refuses a design point whose length is not
       a grid length, naming the device and the grid's lengths.
     - tests/test_operating_point.py ``test_off_grid_length_is_refused``.
     - Nothing.
   * - DR-14. M4's finger is 2 um wide; the tables hold one 10 um finger.
     - At tt_27_3v3 ngspice gives M4 a Vth 5 mV higher than the scaled table (narrow width), so the engine's v4
       lies 17 mV under ngspice's and M4's gds 26 % under.
     - medium
     - None yet: a width axis would multiply the tables' time; the figures stand as listed misses.
     - tests/test_operating_point.py ``test_operating_point_against_ngspice[v4]`` (a strict xfail, a listed
       miss); the gds M4 row of ``make table``.
     - The sizing (step 3b) keeps finger widths at the table's 10 um or the tables gain a width.
   * - DR-15. The multi-finger devices' gds is not the single finger's.
     - M1 and M2 (4 fingers of 10 um) show gds/ID 0.055 1/V in ngspice against 0.070 1/V of one 10 um finger at
       the same bias; the table's gds of M1, M2 and M3 reads 18 to 38 % high, and the Eqs. 2.84 to 2.88 gain
       deviation, a product of gds terms, about 2.7 times high.
     - medium
     - None yet; listed as misses in ``make table`` with their figures.
     - The gds rows and the A_V - 1 row of ``make table``.
     - A finger-count axis, or per-design tables, weighed against design review DR-7 (no design edit
       rebuilds the tables).
   * - DR-16. Between VSB grid points the lookup is linear.
     - At nfet, tt, 27 C, L = 1 um, VGS 1.12 V, VDS 0.82 V, VSB 0.78 V the interpolated ID is 11 % under
       ngspice's (about 4 mV of Vgs); a quadratic through the three nearest points came 7 % under and broke the
       monotone residuals of the nested solve, so it was taken out again.
     - medium
     - None yet; M1 and M2 share the error, so it cancels in Vout - Vin.
     - The gm M1 and gm M2 rows of ``make table`` (within 6 %).
     - A denser VSB grid, weighed against the tables' time (design review DR-6).
   * - DR-17. ngspice's Cdb is no drain-node capacitance.
     - BSIM4's Cdb adds the intrinsic drain-body transcapacitance, about 0.38 pF for MB3; taken as MB3's
       junction it put C1 0.4 pF high and the calculated bandwidth 30 % low at tt_27_3v3.
     - medium
     - The tables also store the drain junction alone (Cjd, BSIM4's capbd); C_jd of Eqs. 2.97 and 2.98 is
       Cjd (+ Cgd where the gate is an AC ground).
     - The C1 and C3 rows of ``make table`` (within 2 %).
     - Nothing.
   * - DR-18. Eq. 2.93 (V2 = Vout) leaves out the local loop's lag.
     - The local loop's pole pair (360 to 480 MHz in ngspice) sits only 3 to 5 times above the follower's
       bandwidth; with V2 = Vout the calculated bandwidth was 26 to 34 % under the AC run's.
     - medium
     - The project's extension takes V2/Vout from Eq. 2.91 besides the CC-RZ branch; the bandwidth is then 5 to
       12 % over the AC run's at the three corners.
     - tests/test_equations_follower.py ``test_extension_with_the_local_loop_equals_its_node_equations``;
       tests/test_operating_point.py ``test_bandwidth_and_gm_against_ngspice``.
     - The loop-gain probe of the local loop (step 4b).
   * - DR-19. The -90 degree rule reads no pole pair of the compensated follower.
     - The follower's response is third order (a real pole near the CC-RZ zero and a pair), so f_p read at
       -90 degrees lies 39 to 53 % over ngspice's and Q_p 23 to 25 % under, although the bandwidth agrees.
     - low
     - None: the rule is kept because for CC = 0 it is Eq. 2.100's f_p and Q_p exactly; the rows stand as
       listed misses.
     - The f_p and Q_p rows of ``make table``.
     - Nothing.
   * - DR-20. M4 leaving saturation does not end the window.
     - The textbook bottom edge (M4 at its VDSsat) lies at 1.45 to 1.70 V in the sized design's table solve,
       inside the fixed window (from 1.4 V) at every corner, while the window bench on the schematic keeps the
       gain in the gain rows' bars down to 1.09 to 1.20 V: with M4 in triode the local loop still holds v2, and the
       gain leaves its bars only once M1 follows. A sizing that refused on the saturation edges would refuse
       every design, v0 included.
     - medium
     - The engine refuses on the gain edges (the rows' own measure: the gain at the dc bench's 21 points and at
       both ends pushed out by the window margin) and reports the saturation edges beside them.
     - ``make table``'s window section (13 corners, predicted against the window bench); tests/test_sizing.py.
     - Nothing.
   * - DR-21. The sinks' narrow fingers lie off the tables' finger.
     - The sized M4 is one 2.38 um finger and M3 five of them (one density for both, Eq. 2.76), where the tables
       hold a 10 um finger: ngspice's gds of M3 is about twice the table's, its g1 30 to 37 % over it, and the
       calculated bandwidth is 18 to 30 % over the AC run's at the three table corners (the engine's 90 MHz
       worst-corner prediction left 59.8 MHz after extraction, at ff_125_3v0).
     - medium
     - None yet: the bandwidth row is met after extraction at every corner, and the table lists the misses.
     - The gds M3, g1 and bandwidth rows of ``make table``; the bandwidth row of ``signoff run``.
     - Tables at a second finger width, or the sinks drawn at the tables' finger (step 4b, with the bandwidth
       margin).
   * - DR-22. The window's high edge is predicted to within 90 mV, not 50.
     - Against the window bench on the schematic, 5 of the 26 predicted edges lie more than the 50 mV window
       margin away, all at the high end: four 70 to 90 mV under the bench's (on the safe side) and one, at
       tt_m40_5v5, 90 mV over it, where the bench's margin is 270 mV.
     - medium
     - The margin stays 50 mV: a 100 mV margin made the engine choose 437 uA in place of 270 uA, and every bench
       edge lies 80 mV or more outside the fixed window. The misses are listed.
     - ``make table``'s window section; the gain rows of ``signoff run`` after extraction.
     - The cause of the high-edge error (the pair's VDS near its VDSsat, M2's gds).
   * - DR-23. A walk of 50 mV steps can step over a short excursion of the gain.
     - At ff_125_3v0 the table solve's gain leaves its bars at 2.46 V and comes back (a 10 mV walk reads the high
       edge at 2.45 V, the 50 mV walk at 2.50 V; the bench reads 2.58 V).
     - low
     - The reported edges come from the 50 mV walk (a 10 mV walk at 13 corners would double ``make size``); the
       engine's refusal does not rest on them but on the gain at the dc bench's 21 points and the pushed-out
       ends.
     - ``make table``'s window section.
     - Nothing.
   * - DR-24. The kit's mismatch is a threshold term only, and 40 samples read its sigma to about 11 %.
     - The kit's continuous models give nfet_g5v0d10v5 and pfet_g5v0d10v5 one mismatch term, a threshold shift of
       sw_mm_vth0 over the root of the gate area (8.2 and 12 mV um in the kit on this machine); no current-factor
       term. The offset rows judge a 40-run Monte Carlo, whose sigma scatters by about 11 % from one seed to
       another: the table's first Monte Carlo, 40 copies at seed 1, read 1.50 mV at mid-window at tt_27_3v3, 13 %
       under the prediction (1.72 mV), where signoff's 40 runs read 1.80 to 1.84 mV over the 13 corners.
     - low
     - The engine predicts \|systematic\| + 3 sigma from the kit's own coefficients (read from the kit, never
       retyped) and holds it to 10 mV, half the 20 mV limit; the table's Monte Carlo holds 200 copies (sigma to
       about 5 %: 1.815 mV at seed 1, 1.88 and 1.69 mV at seeds 2 and 3 of the same deck). The design's worst
       \|mean\| + 3 sigma after extraction is 5.87 mV (offset_low_end, ss_125_3v0), 14 mV inside the limit; no
       current-factor mismatch was simulated.
     - The offset rows of ``make table`` (prediction against the 200-copy Monte Carlo at three corners);
       tests/test_offset.py (prediction against the Monte Carlo within 15 %); the offset rows of ``signoff run``.
     - A current-factor term, should the kit gain one.
   * - DR-25. The 13 corners leave out the sf and fs crossings, where the window's top end is thinnest.
     - ``make crossings`` (the dc bench on the extracted netlist at the 16 crossings the specification's ranges
       allow and its corners do not hold; docs/crossings.md) read gain_min 0.97702 at sf_125_3v0, under the gain
       row's 0.98; every other crossing met every dc row. The table solve puts the gain's high edge there at
       2.37 V, inside the window's 2.4 V.
     - medium
     - None: a listed miss. Three attempts to hold the crossings through the engine (``[sizing] crossings``):
       (1) every target of designs/follower.toml at the 29 corners: one density set of 12 kept the window, and the
       point drawn (I3 360 uA, pair gm/ID 18, sinks gm/ID 2; 437 uA predicted) met the gain, offset and supply
       current rows after extraction and missed the bandwidth row, 42.73 MHz at ss_125_3v0 (4 of 39 points under 50 MHz; ``signoff run`` at the working tree
       of commit ebff9ad with that point); (2) the bandwidth target raised to 120 MHz, with the pfets' length 2 or
       4 um: no candidate met every target; (3) 105 MHz, the same lengths: no candidate. The committed input
       sizes at the 13 corners alone.
     - ``make crossings`` (outside CI), docs/crossings.md.
     - A bandwidth prediction that carries the layout's wiring (the schematic's 90 MHz became 59.8 MHz after
       extraction, the 437 uA point's 90.6 MHz became 42.7 MHz), or RS1 and RS2 (Eq. 2.77), which the engine does
       not draw yet, to hold the window's top end at sf_125_3v0.
   * - DR-26. The CC-RZ extension of Eq. 2.99 reads the phase margin 10 to 13 degrees high at the cold corners.
     - The loop bench (Tian's probe at SNS) on the schematic of the committed design point of 78a01be read 49.0 deg
       at ss_m40_5v5 (mid-window) where the extension, from the same tables, read 62 to 64 deg; the engine's 60 deg
       target then passed a point that read 44.7 deg after extraction. With ngspice's own device figures the
       extension still read 60.2 deg: the error is the model's, not the tables'. A nodal model of two-terminal
       capacitors read 56.9 deg; the same with BSIM4's whole capacitance matrix (its transcapacitances are not
       reciprocal) read 47.4 deg.
     - high
     - The engine's bandwidth and margin come from the project's small-signal model of the whole cell
       (wicket_sizer/small_signal.py, since moved to wicket_sizer/model/follower.py, DR-34): every transistor's gm, gds, gmbs and capacitance matrix from the tables
       (which now hold the drain's and source's rows and the source junction), IBIAS's node, CC, RZ, the load, and
       the loop broken at SNS by Tian's method as the bench breaks it. The extension stays in the table as the
       equations' figure.
     - tests/test_small_signal.py (the model with ngspice's device figures against the loop bench and the closed
       loop at ss_m40_5v5: 2.5 deg, 8 % crossover, 5 % in magnitude; two-terminal capacitors fail it);
       tests/test_tables.py (the tables' Cdg and Csg against an AC run's drain and source currents); the
       loop rows of ``make table``.
     - Nothing in the model; the bench settings below (DR-27).
   * - DR-27. signoff runs ngspice in the kit's compatibility mode (hsa); the project's own runs do not.
     - signoff's decks run with ``ngbehavior=hsa`` from the kit's spinit; the device tables, ``make table``, the
       engine's kit runs and the tests run without it. On the same schematic deck the ac bench read 140 MHz in
       signoff and 134 MHz without (tt_27_3v3), THD 1.5 to 2 dB apart, noise about 2 %; and under hsa the DC sweep
       needs gmin stepping at 18 of 41 points even on the schematic.
     - medium
     - None yet: the engine's figures sit on the project's side (lower bandwidth); tests that compare with a
       signoff figure put the kit's spinit beside their deck (tests/test_thd.py).
     - tests/test_thd.py; the figures above.
     - One setting for every project run, and the dc bench's convergence under hsa (DR-29).
   * - DR-28. The drawn cell's capacitances take 10 degrees of margin and a quarter of the bandwidth.
     - The point sized for 75 MHz and 53 deg on the schematic (I3 360 uA, CC 17 um, RZ 3.5 um) read 89.5 MHz and
       53.4 deg on the schematic and 66.8 MHz and 43.06 deg after extraction (ff_125_3v0, low end). The extraction
       adds about 50 fF at v3, 40 fF at v4, 11 fF from OUT to v3 and from v3 to v4, 55 fF from IBIAS to OUT and
       160 fF from IBIAS to ground. The small-signal model with those capacitances read 43.5, 46.6 and 52.7 deg at
       the three window points where the extracted probe read 43.06, 46.12 and 49.81 deg.
     - high
     - The engine adds the drawn cell's capacitances between each two nets (designs/wicket_follower.wiring.toml,
       written by ``wicket-sizer wiring`` from signoff's extraction, ``make wiring``), so its bandwidth and margin
       targets are extracted figures; the allowance is one layout's, and is read again after each new point.
     - tests/test_wiring.py; the bandwidth and phase_margin rows of ``signoff run``.
     - The capacitances predicted from the generated layout (step 4c), in place of the last extraction's.
   * - DR-29. A wide pfet block extracts into a dense VDD resistor mesh, and the dc bench then takes 20 minutes.
     - The 395 uA point with MB3 in 48 fingers (four pfet rows, five n-tap rows joined by the n-well) extracted to
       24,387 lines, 22,233 resistors on VDD from 0.17 ohm to 1e15 ohm after signoff's reduction; under hsa the
       dc bench at ss_125_3v0 took 19 min 49 s (136 gmin steppings) where the 30-finger point took 66 s.
     - medium
     - The bench figures barely move with the mesh (within 1e-4 on gain, 0.03 uA on current). The point kept is
       one whose extraction is light (its dc bench time is printed in the closing note); a tap between every
       second pfet row cut the mesh eightfold in a trial, but its 15 um latch-up distance was not checked.
     - The spec group's time in ``signoff run``.
     - N-tap rows placed by the latch-up distance, checked by DRC; the dc bench's convergence under hsa.
   * - DR-30. The bandwidth at the hot corners and the margin at the cold ones pull apart.
     - With RZ above 1/gm3 the nulling zero sits under the crossover, which then follows gm2 (gm3 RZ - 1)/C1: the
       resistor's corner (high at ss, low at ff) and temperature and both transconductances move it, 2.5 to 3
       times from ff at 125 C to ss at -40 C. The margin is least where the crossover is highest (ss_m40_5v5) and
       the bandwidth least where it is lowest (ss_125_3v0 and ff_125_3v0 at the window's low end).
     - medium
     - The engine trades them at every corner. A worst bandwidth of 60 MHz after extraction at no more than
       475.6 uA, with the margin row held, was not reached; each attempt went through ``signoff sim ac`` and
       ``loop`` on the extracted netlist: (1) 437 uA (I3 360 uA, CC 17 um, RZ 3.5 um; 75 MHz and 53 deg on the
       schematic): 66.8 MHz, and 43.06 deg, under the row; (2) 395 uA (I3 320 uA, CC 20 um, RZ 4 um, sinks at
       L 2 um; 60 MHz and 48 deg after extraction): 58.06 MHz, 47.9 deg; (3) 395 uA (I3 320 uA, sinks at L 1.5 um;
       57 MHz and 52 deg): 57.16 MHz and 55.6 deg, its larger layout's capacitance taking what the current bought
       (and its 24,403-line extraction took 12 min 20 s for the dc bench at ss_125_3v0, DR-29). The committed
       312 uA point (55 MHz and 52 deg after extraction) read 59.21 MHz and 49.9 deg.
     - The engine's design-space plot; the bandwidth and phase_margin rows.
     - A bias that tracks the crossover over temperature, or RZ from a device that tracks 1/gm3.
   * - DR-31. A design-space plot was written at the project's root as ``.png``.
     - At commit b7dd314 the size command's ``--plot`` option was a path: the tests' ``--plot ""`` made it
       ``Path(".")``, which is true, so the plot was drawn; matplotlib strips the trailing dot of a name without a
       suffix and adds ``.png``, so the file landed in the working folder, the project's root, and was committed.
     - low
     - The option is a string, empty for none (since commit 460ed95); the stray file is removed.
     - tests/test_sizing.py ``test_two_size_runs_at_once_agree_and_write_only_their_paths`` and
       ``test_table_writes_only_its_out_folder`` (each run from an empty working folder: that folder stays empty
       and no project file outside build/ is created or touched) and ``test_tree_state_sees_a_stray_file``.
     -
   * - DR-32. The templates rode as package data of a folder setuptools did not list as a package.
     - The CI install warned that ``wicket_sizer.templates`` is importable but absent from the ``packages``
       configuration, a form setuptools is retiring; a wheel built without it would carry no template and render
       no netlist.
     - medium
     - pyproject.toml lists every folder of the package, templates included, with the templates as that
       package's data.
     - tests/test_packaging.py: the listed packages against the package's folders (with a case that leaves one
       out), a non-editable install into a temporary venv with no warning about the templates, and a netlist
       rendered from it.
     - The installed tool's defaults (the limits, the design point) still point at its own root, which an installed
       copy lacks: it renders from given paths only.
   * - DR-33. Two runs of the sizing engine at once shared the kit's run folders.
     - Each kit-value run of a corner used build/kit_values/CORNER, so two ``wicket-sizer size`` runs at once wrote
       and read each other's decks and logs; one read a corrupt resistor rate (closing note of the DC closure).
     - medium
     - Each kit-value run takes a fresh folder under build/kit_values, removed when the run succeeds (kept for the
       log its error names when it fails).
     - tests/test_sizing.py ``test_two_size_runs_at_once_agree_and_write_only_their_paths`` (two runs at once: the
       same bytes, the committed point's devices).
     - The table's own runs still go to OUT/reports/runs/CORNER: two table runs told the same --out share them.
   * - DR-34. The sizing engine imported from the table's calculated column.
     - sizing/follower.py took ``shifts`` (and ``walk_edges``) from calculated.py, a report's column: a change to the
       report's code could move the engine's choice. The follower's own modules (calculated, simulated,
       operating_point, small_signal, mismatch's follower part, crossings) carried generic names.
     - low
     - One module a cell in each package: equations/follower.py, model/follower.py (the operating point, the
       small-signal model, Fig. 2-39's components, the shifts, the window walk and the offset prediction, which
       the engine and the table both read), sizing/follower.py, table/follower.py (both columns and the rows; the
       shared table code in table/compare.py), crossings/follower.py. The generic parts stay at the top
       (mismatch.py keeps the kit's coefficients and the statistics).
     - ``make size`` after the move: the design point equal byte for byte but for three notes naming the moved
       modules; tests/test_sizing.py ``test_committed_design_point_is_the_engines_output``.
     - design.py and netlist.py still hold the follower's Design, nets and templates; the gyrator cells need
       their own.
   * - DR-35. A refusal of the engine named each target's best over different candidates.
     - With a 2 pF load (a copy of the limits with cl = 2e-12) ``size`` printed bandwidth best 204.4 MHz, phase
       margin best 64.3 deg and supply best 186.7 uA, each from another candidate and each on the right side of
       its target, so the refusal read as reachable.
     - medium
     - The message names the candidate that came closest (at stage 2 the least sum of its shortfalls, each a
       fraction of its target; at stage 3 the fewest misses), each target it misses, by how much and at which
       corner, and its figures on the others.
     - tests/test_sizing.py ``test_cli_refusal_names_the_one_target_missed`` (one target missed),
       ``test_cli_target_no_size_meets``, ``test_closest_candidate_is_the_least_sum_of_shortfalls`` (both
       orders) and ``test_shortfall_just_past_each_target``.
     -
   * - R2-1. The proof ran the schematic while the target is an extracted figure.
     - At ss_125_3v0 the point of commit 78a01be read 78.3 MHz on the schematic and 59.8 MHz after extraction; an
       engine that stops at the first candidate whose schematic figure meets an extracted target picks a point
       that extracts well under it.
     - high
     - The proof's decks carry the wiring allowance, scaled to the candidate by the layout generator's geometry,
       as capacitors inside the proof's own copy of the netlist (never the cell's); the bandwidth target is 59 MHz
       after extraction (50 MHz over a 15 % prediction error), predicted and proven.
     - tests/test_sizing.py ``test_proof_netlist_holds_the_wiring_inside_the_cell_only`` and
       ``test_proof_misses_just_past_each_target``. ``signoff run`` of the 440.6 uA point committed with this row:
       the engine's predicted worst bandwidth after extraction within 15 % of signoff's at all 13 corners (at most
       +6.8 % at ss_125_5v5; ss_125_3v0 59.9 MHz predicted, 60.0 proven, 57.27 MHz signed off), the table of the
       closing note of the issue "Follower predictions that hold".
     - The hsa compatibility mode of signoff's runs is not the proof's (DR-27).
   * - R2-2. The proof checked the bandwidth only.
     - With the loop's unity-gain frequency at 50 MHz and the output pole at 35 MHz the closed loop reaches
       56.8 MHz and passes at 44.8 deg. At review of this proof, the committed 312 uA point itself (predicted
       52.8 deg) read 50.29 deg in the loop bench with its wiring at ss_m40_5v5.
     - high
     - The proof runs the loop bench beside the ac bench and refuses a candidate on either figure; the next is
       tried.
     - tests/test_sizing.py ``test_proof_misses_just_past_each_target`` (a margin 0.01 deg under its target); the
       design point's proof record.
     - Points with RS (step 4d) exercise it further.
   * - R2-3. The budget was written for 2 cores, and the proof's runs would repeat inside CI's second sizing.
     - A second sizing that proves every candidate again repeats up to twelve proofs of 26 runs each.
     - medium
     - The design point records each candidate the proof refused, with its wiring and its misses; `size` takes a
       recorded refusal as it stands (``--proven``, the committed design point by default) while its misses still
       miss the present targets and its wiring is the same, so CI's second sizing proves the chosen point only.
     - tests/test_sizing.py ``test_recorded_refusal_stands_only_while_it_misses_the_present_targets`` and
       ``test_committed_design_point_is_the_engines_output``; .ci/run's step times in each closing note.
     -
   * - DR-36. The offset prediction could not see a mirror or pair drawn unequal.
     - The systematic part was Eq. 2.88's form, (V4 - V3)(k1 - gds_MB1/gm1), which holds for matched devices: for
       the fault mb2_weak's point at ss_125_5v5 it read 0.99 mV at mid-window where the 200-copy Monte Carlo's mean
       was 49.55 mV (and at the point before, 0.5 mV against a signed-off 35.96 mV).
     - high
     - The systematic part is Vout - Vin of the table solve of the devices as drawn (I1 from MB1 and I2 from MB2,
       M1 and M2 at their sizes); Eq. 2.88's form is kept beside it. The two agree within 0.1 mV on matched
       devices.
     - tests/test_offset.py ``test_offset_of_a_drawn_asymmetry_against_a_monte_carlo`` (56.83 mV predicted against
       54.52 mV, within 15 % at the three points) and ``test_systematic_part_is_the_drawn_operating_points_in_both_senses``.
     -
   * - DR-37. The window's edges of a drawn asymmetry are mispredicted.
     - For the fault mb2_weak's point (I2 about half of I1) the table solve's incremental gain ripples by about
       1 % from point to point on the 10 mV grid, and the edge walk stops where the ripple first crosses a bar:
       25 of 26 predicted edges lie more than 50 mV inside the window bench's (up to 630 mV, tt_27_3v3 low edge
       1.67 V predicted against 1.07 V). With matched devices the table's piecewise-linear VDS interpolation errs
       alike in M1 and M2 and cancels in Vgs1 - Vgs2; at unequal currents it no longer does.
     - medium
     - None yet: a listed miss. The window bench, not the prediction, judges a drawn point.
     - tests/test_offset.py ``test_window_edges_of_a_drawn_asymmetry`` (the comparison printed, not a gate).
     - A smoother lookup in VDS (or a finer VDS grid near the pair's bias), weighed against the tables' time.
   * - DR-38. The wiring allowance was one layout's, applied to every candidate.
     - Fitted to the 312 uA point's extraction (IBIAS 120.7 fF to ground), it was applied unchanged to the
       440.6 uA point, whose own extraction reads 91.8 fF there (its pfets are 3 um long, not 4, and its cell is
       4102 um^2, not 5666).
     - medium
     - The allowance is scaled by the layout generator's geometry: each net's drawn wire area (tracks, gate buses,
       trunk) over the extracted point's; 88.5 fF predicted for IBIAS. It scales stage 2's screen, stage 3 and the
       proof alike.
     - tests/test_wiring.py ``test_scaled_allowance_in_closed_form`` and
       ``test_drawn_areas_grow_with_the_drawn_cell``; the new point's extraction against the scaled allowance in
       the closing note of the issue "Follower predictions that hold".
     - The MIM's own fringe (OUT-ncc, 36 fF) scales with OUT's wires here, though it follows CC's size.
   * - DR-39. The model's bandwidth at the window's high end at 125 C and 3.0 V reads low.
     - The issue's finding (13 to 52 % over the ac bench, most at the window's low end at ss_125_3v0) was the CC-RZ
       extension's (DR-26); the small-signal model of the whole cell reads within 7 % at most corner points. Where
       it misses, it reads low, at the high end (2.4 V) of the 3.0 V corners at 125 C: for the committed point
       -32.4 % at ss_125_3v0 and -15.9 % at tt_125_3v0 (2 of 39 points, ``make table``); for the engine-sized
       study point of 524.7 uA (I1 30, I3 420 uA, CC 26 um, RZ 3 um) -69.6, -53.7 and -16.9 % (3 of 39); for the
       214.6 uA point (I1 13.3, I3 160 uA, CC 17 um, RZ 6 um) none of 39.
     - low
     - None yet: the error is on the safe side (the engine pays current for bandwidth it has). The table's
       bandwidth section holds the 39 points of the committed point in every ``make table``.
     - ``make table``'s bandwidth section (misses printed); tests/test_compare.py
       ``test_bandwidth_table_counts_a_point_just_past_15_percent``.
     - The cause at the high end (a device near the edge of saturation at 3.0 V, where the table's VDS grid is
       coarse, is the first suspect).
   * - DR-40. The crossing study judged the dc bench only; the bandwidth at a hot crossing fell under its row.
     - At review, the ac bench on the extracted netlist at the 16 crossings (a copy of signoff/crossings.toml naming
       the ac bench, commit 78a01be) read 48.53 MHz at sf_125_3v0, under the bandwidth row's 50 MHz, and 55.95 to
       58.44 MHz at four other hot crossings.
     - high
     - ``make crossings`` runs the ac bench beside the dc bench and judges the least bandwidth of its three window
       points against the bandwidth row. Its run on the 440.6 uA point (commit dc9fc77, docs/crossings.md) met
       every row at the 16 crossings: the least bandwidth 50.979 MHz and the least gain 0.98366, both at sf_125_3v0,
       each 2 % or less over its row; no target of the engine holds them there yet.
     - tests/test_crossings.py (the ac lines, the captured run tests/cases/crossings_sim_ac.txt, a bandwidth just
       under its row in the report); docs/crossings.md.
     - The engine holding the crossings (``[sizing] crossings``) with RS1 and RS2 as a choice, and its proof
       running them (R2-4).
   * - DR-41. RS1 and RS2 were never drawn, and a resistor too short for the kit could not be.
     - The engine had RS paths in its solver but no design point drew them; at a 50 mV drop on the committed
       currents RS2 is about 139 ohm, under the 0.51 um segment's (about 2.8 kohm at tt_27_3v3).
     - medium
     - ``[sizing] rs2_drop_mv`` lists the drops (0: none); the engine draws RS2 = drop/I3 and RS1 = drop/(I1 + I2)
       (Eq. 2.77) as the fewest equal segments in parallel, each at least 0.51 um on a 0.01 um grid, at the kit's
       resistance at the sizing corner, and refuses a drawn point whose Eq. 2.77 error passes half a grid step of
       each segment. The netlist and the layout draw each segment as its own instance. The engine-sized study
       point at 50 mV (tests/cases/follower_rs_study.design.json: RS1 2 x 1.54 um, RS2 11 x 0.57 um, Eq. 2.77
       error -0.35 % against a bound of 0.52 %) passed DRC, LVS and extraction (``signoff run --only drc,lvs,pex``
       of a study configuration naming its views, not committed; 6517 um^2). Its table at tt_27_3v3 (``wicket-sizer
       table --design`` of that point): g'm3 811.7 uS calculated against 806.9 uS from ngspice's devices, C3 132.9
       against 132 fF; its predicted worst bandwidth after extraction 49.0 MHz and margin 48.2 deg, where the
       point without RS read 59.9 MHz and 53.7 deg (R2-2).
     - tests/test_sizing.py ``test_rs_segments_in_closed_form``, ``test_eq_2_77_holds_within_the_rounding_of_whole_segments``
       (just inside and just past the bound, both senses), ``test_rs_drops_garbled_fail``,
       ``test_engine_draws_rs_by_eq_2_77_at_a_drop``; tests/test_netlist.py ``test_rs_segments_in_parallel_in_the_netlist``;
       tests/test_layout.py ``test_rs_segments_drawn_side_by_side``; tests/test_operating_point.py
       ``test_rs_point_against_ngspice`` (node voltages, Eq. 2.94 and C3 against ngspice).
     - The committed input lists no drop but 0; holding the crossings with RS as a choice, and a point with RS
       through ``signoff run`` in CI.
   * - R2-4. The proof did not run the crossings that the engine holds.
     - The locked ss corners pair ss devices with high passives, which helps bandwidth: on the schematic
       ss_125_3v0 read 78.3 MHz with high passives and 70.3 MHz with nominal ones, and after extraction the
       crossings read 48.53 MHz at sf_125_3v0 and 55.95 MHz at ss with low passives (commit 78a01be). A proof at
       the 13 corners alone passes a point that the crossings refuse.
     - high
     - ``size`` hands the proof the engine's own corner list (``engine_corners``: the 13 corners, then the
       crossings that ``[sizing] crossings`` names), so every crossing held is proven at its process, passives,
       supply and temperature; ``make crossings`` runs the ac bench at the 16 crossings after extraction (DR-40).
     - tests/test_sizing.py ``test_proof_decks_at_a_held_crossing_load_its_passives`` (29 corners held; the decks
       at ss_lrc_125_3v0 load res and cap low, those at ss_125_3v0 high); docs/crossings.md.
     - No committed proof has run a crossing: the committed input holds none (DR-42).
   * - DR-42. The engine can't hold its targets at the 16 crossings within the supply-current target.
     - Held at the 13 corners and the 16 crossings (``[sizing] crossings``), three attempts and a study were refused
       at stage 2 (docs/crossing_attempts.md, the run of commit 8828375). Attempt 1 (the committed choices): the
       window keeps one density set (pair gm/ID 18, sinks L 1.5 um gm/ID 2); within 475 uA the widest margin where
       the 59 MHz bandwidth is met is 33.59 deg (ff_hrc_m40_5v5), the widest bandwidth where the 52 deg margin is
       met 39.45 MHz (fs_125_3v0). Attempt 2 (RS1 and RS2 at 50 and 100 mV, CC and RZ widened): 37.73 deg and
       39.56 MHz. Attempt 3 (no RS, the sinks' and the pair's densities widened): 42.81 deg (ss_lrc_125_3v0) and
       50.23 MHz (fs_125_3v0), the best of the three. The study at the specification's 600 uA: 48.4 deg and
       51.09 MHz. The margin's worst corner is ss with res/cap low or ff with res/cap high: CC and RZ move with the
       kit's passives corner, so no one CC and RZ holds the bandwidth at low passives and the margin at high ones.
     - medium (no row fails: the committed point meets every row at the 16 crossings after extraction,
       docs/crossings.md, least bandwidth 50.979 MHz)
     - None within the targets: the committed input holds the 13 corners alone, and its point meets the crossing
       rows without the targets' margins there. No target, window or limit was eased.
     - ``make crossing-attempts`` (docs/crossing_attempts.md), ``make crossings`` (docs/crossings.md);
       tests/test_sizing.py ``test_trade_names_the_widest_margin_and_bandwidth_within_the_current`` (both orders)
       and ``test_trade_says_none_where_no_candidate_meets_a_target``; tests/test_crossings.py
       ``test_attempt_spec_sets_the_entries_and_leaves_the_input`` and
       ``test_attempt_spec_refuses_an_unknown_entry_or_a_missing_table``.
     - A compensation whose margin holds over the passives' spread (a nulling resistor that tracks 1/gm rather
       than the poly's corner is the first candidate), then the crossings held and proven (R2-4).
   * - R2-5. Q_R is not set by the gm ratio.
     - With gate capacitance only, Q_R^2 = (gm1/gm2)(C_p/C_x) is f_T1/f_T2: two devices at the same L and gm/ID
       give Q_R = 1 at any gm ratio, and a sizer that sets Q_R by the gm ratio misses its target and names the wrong
       limit when it refuses.
     - high
     - The engine solves the node capacitances that f_R and Q_R need from Eq. 2.8 on the general form's elements
       and draws what the devices do not give as CX at X or CP at the port; a node whose devices alone exceed the
       need is refused, the message naming the devices' own f_R or the f_T ratio of M1 and M2 (R2-5).
     - tests/test_gyrator.py ``test_same_ft_gives_q_r_of_one_at_any_gm_ratio`` (gm1 = 3 gm2, C_x = 3 C_p: Q_R = 1),
       ``test_q_r_holds_gm1_over_gm2_and_c_p_over_c_x`` (both orders of unequal gm),
       ``test_sizing_refuses_a_q_r_beyond_the_ft_ratio``; ``make gyrator``: Q_R within 8.6 % on every sized case
       (the run of the commit that adds this row, build/reports/gyrator_cgcs.md; worst lo_80m at tt_27_3v3).
     -
   * - DR-43. Eqs. 2.21 and 2.22 print C_gs2 in L_eq; the node analysis gives node X's capacitance.
     - Eq. 2.20's third term, gm1 gm2 / (s C_gs1 + g_1), gives L_eq = C_gs1/(gm1 gm2) with C_gs1 the capacitance of
       node X; Eq. 2.21 prints C_gs2, the port's, and Eq. 2.22's Q_R = sqrt(gm1/gm2) follows from it. On the 11 sized
       cases whose C_x and C_p lie 2 times or more apart (``make gyrator``, the run of the commit that adds this
       row), the printed L_eq (C_gs2 taken as the port's whole capacitance) read 0.26 to 49.2 times the sweep's
       (lo_2m at tt_27_3v3: 49.2), the node analysis's C_x/(gm1' gm2') 0.93 to 1.09 times it; the printed Q_R was
       within 25 % on 7 of the 14 unequal-gm cases sized, the general form on all 14.
     - high
     - The project's equations follow the node analysis (wicket_sizer/equations/gyrator.py): L_eq = C_x/(gm1'
       gm2'), Q_R from Eq. 2.8 with R_p = 1/(gm2 + gmb2 + gds2 + gds1 + g_pp); the printed forms are reported
       beside each case.
     - tests/test_gyrator.py ``test_node_analysis_holds_where_c_x_and_c_p_are_apart`` (lo_80m at tt_27_3v3 in
       ngspice: the node analysis within 15 %, the printed form more than 5 times off) and
       ``test_general_form_is_eq_2_20_without_the_losses``.
     -
   * - DR-44. Cases at gm/ID 15 can't be sized at 125 C.
     - hi_10m and hi_500m at ss_125_3v0 put M1 at gm/ID 15, where the nfet reaches 14.2 1/V (L 1 um) and 14.0 1/V
       (L 0.5 um) at 125 C: the sizing refuses both, and the check counts them as misses of every figure.
     - low
     - None: the refusal is right (weak inversion's gm/ID falls with temperature); the cases stay in as listed
       misses. A case meant for 125 C would name a gm/ID the device reaches there.
     - ``make gyrator`` (the misses under its table); tests/test_gyrator.py
       ``test_sizing_refuses_a_gm_id_the_device_does_not_reach``.
     -
   * - DR-45. r_s is predicted and read loosely.
     - r_s, the series loss of L_eq, is reported but not judged: on the run of the commit that adds this row it
       read from -32 % (eq_1m at tt_27_3v3) to +52 % (hi_1m at tt_27_3v3) against the sweep's fit. r_s/L_eq sits
       far below f_R, where the fit's band (0.1 to 2 f_R) hardly sees it, and g_x (MPX's and M2's output
       conductance) is the figure the tables read least well at low current.
     - low
     - None yet: r_s is in the report with its error; the acceptance judges gm, L_eq, f_R and Q_R only, as the
       specification does.
     - ``make gyrator`` (build/reports/gyrator_cgcs.md, the r_s column).
     - A low-frequency fit of r_s (Z at f well below r_s/L_eq) beside the band's, and the cascode M3 of Fig. 2-11(a)
       (not drawn yet), which lowers g_x.
   * - DR-46. A doubled reference current refused the design the committed one sizes.
     - Third review, item 2: with ``ibias_ua = 40`` the engine refused (stage 2 passed 2 of 2,592 candidates, both
       refused at stage 3 on the gain at the dc bench's point p20 at ff_125_3v0, 0.9774). Cause: MB0's finger count
       was rounded from the pfets' density (a 10 um finger carries 8.714 uA at L 3 um, gm/ID 5), so IBIAS set the
       mirror's unit: 20 uA gave 2 fingers of 10 uA, 40 uA gave 5 fingers of 8 uA, I1 = 20 uA could no longer be
       drawn and the committed candidate left the grid; the two left were other densities (pfets L 4 um, pair gm/ID
       15), whose p20 gain misses at ff_125_3v0 at either current. The IBIAS node itself moved no DC figure.
     - medium
     - The unit finger is set by I1 (its nearest whole count of the tables' finger at the density; I1 is drawn as
       asked) and MB0 is IBIAS over the unit; an I1 whose unit IBIAS is no whole number of is not drawn, and where
       none is, the refusal names IBIAS, the unit and I1. ``[sizing] i1_ua`` lists 10, 20, 30 uA, the currents the
       old rounding drew at L 3 um. ``make size`` chose the same point (its log lines changed). With 40 uA the engine
       sized the same point with MB0 40 um in 4 fingers and proved it by ngspice at the 13 corners (a run of this
       issue's working tree: worst bandwidth 60.0 MHz at ss_125_3v0, margin 52.0 deg at ss_m40_5v5; predicted
       supply current 460.6 uA against 440.6, margin 52.9 deg against 53.7, the IBIAS node's share).
     - tests/test_sizing.py ``test_a_doubled_reference_current_doubles_mb0_alone`` (the narrowed input at 40 uA, no
       proof: every device as committed but MB0), ``test_a_reference_current_off_the_mirrors_unit_is_refused_by_name``
       (25 uA), ``test_draw_keeps_eq_2_76_with_whole_fingers`` (the unit of each I1, and 30 uA not drawn at L 4 um).
     -
   * - DR-47. Entries of the specification input that nothing read.
     - Third review, item 1: ``[load] cl_f`` and ``[supply]`` of designs/follower.toml were read by nothing (the engine
       took the load and the corners from the locked limits); cl_f = 2e-12 changed nothing, silently. ``cell`` and
       ``ports`` were not read either.
     - medium
     - Every entry is read or refused: design.load_spec refuses an entry outside SPEC_ENTRIES by name, ``[supply]``
       with the words that the supplies and temperatures are the locked limits' corners (the table is gone from the
       input); ``cell`` and ``ports`` must be the drawn cell's; ``[load] cl_f`` is the load the engine sizes for and
       its proof simulates (``engine_load`` sets every corner's cl to it), and the engine's first log line says
       where it differs from the specification corners' 1 pF. signoff's benches keep the corners' cl.
     - tests/test_netlist.py ``test_an_unread_or_wrong_entry_of_the_specification_input_is_refused`` (supply, a
       misspelt sizing entry, an unread target and load entry, another cell, pins swapped, a zero and a text load),
       ``test_the_load_is_read``; tests/test_sizing.py
       ``test_engine_load_sets_every_corners_cl_and_the_proof_decks_carry_it`` and
       ``test_a_doubled_load_lowers_the_predicted_bandwidth_and_the_narrowed_input_is_refused`` (2 pF: the worst
       predicted bandwidth 59.88 to 54.38 MHz, the narrowed input refused on it).
     -
   * - DR-48. ``wicket-sizer table --out`` named a build folder.
     - Third review, item 5: ``--out FILE`` wrote FILE/reports/follower_table.md.
     - low
     - ``--out FILE`` is the table (default build/reports/follower_table.md); ``--build DIR`` the folder whose
       reports/views and reports/runs take the table's own schematic, benches and runs.
     - tests/test_sizing.py ``test_table_writes_where_its_options_say``; tests/test_operating_point.py
       ``test_cli_table_refuses_a_garbled_design_point_and_an_unknown_corner``.
     -
   * - DR-49. A drawn asymmetry's gain and window were predicted for matched devices.
     - Third review, item 4: every width of the committed point times a draw in 0.8 to 1.2 (tests/cases/
       follower_drawn_asymmetry.design.json). ``wicket-sizer table --design`` at tt_27_3v3 read A_V - 1 at
       mid-window +108.8 ppm calculated (Eqs. 2.84 to 2.88, which hold for matched devices) against -280 ppm
       simulated, and the window's low edge 1.66 V calculated against 1.15 V. The edges came from the table solve of
       the drawn devices, but each gain was the central difference of the solve's OUT, which carries the lookup's
       interpolation error in Vgs1 - Vgs2: it cancels where M1 and M2 are drawn equal, and rippled about 1 % a
       50 mV step on the draw (mb2_weak's point too: 26 of 26 edges past the margin in
       tests/test_offset.py ``test_window_edges_of_a_drawn_asymmetry``). The window table of a ``--design`` copy
       also showed the committed point's stored predictions.
     - high
     - The calculated gain and every gain edge walk (the table's, and the engine's ``edges_all``, which ``size``
       stores) read each point's incremental gain from the whole-cell model at DC at the drawn devices' solve
       (``model.follower.dc_gain``); Eqs. 2.84 to 2.88 keep a row of their own. The window table runs the engine's
       walk on the design it is given. ``make size`` chose the same point; its stored edges moved by up to 70 mV
       (ss_m40_5v5, high edge). The engine's dc checks (the dc bench's points and the pushed-out ends) still take
       the solve's central differences on matched candidates.
     - The draw's table (the run of the commit that adds this row; its misses are listed in tests/cases/
       follower_drawn_asymmetry.misses.txt): low and high edge 1.18 and 2.56 V against 1.15 and 2.57 V at
       tt_27_3v3; A_V - 1 -498 ppm against -275 ppm (the sign right, 81 % off: a listed miss, with -156 against
       -200 ppm at ss_125_3v0 and +252 against -30 ppm at ff_125_3v0); 27 of 129 figures, 1 of 26 window edges
       (before the engine's walk took the model's gain: 8) and 1 of 39 bandwidths past their bands. tests/test_operating_point.py
       ``test_a_drawn_asymmetrys_window_edges_from_its_own_solve``, ``..._gain_deviation_has_the_benchs_sign``, the
       strict xfail ``..._gain_deviation_within_the_tables_band`` (listed miss),
       ``test_dc_gain_against_the_solves_difference_on_the_committed_point``,
       ``test_dc_gain_of_a_garbled_operating_point_fails``.
     - A_V - 1 of a drawn asymmetry within 15 % (the tables' gds of M1, M2 and M4 read 23 to 35 % off ngspice's
       at these points); the engine's dc checks by the model's DC gain.
   * - DR-50. The crossings were judged on dc and ac alone.
     - Third review, item 3: the loop and tran benches at the 16 crossings gave every row met with thin margins
       (phase margin 46.84 deg at ff_hrc_m40_5v5, THD -56.74 dB at sf_125_3v0), and the engine's predicted margin
       there (near 40 deg for nearby candidates) had never been held against the bench.
     - medium
     - ``make crossings`` runs dc, ac, loop and tran; docs/crossings.md gains the margin and THD columns and the
       loop bench's margin beside the engine's prediction at each crossing. A THD figure meets its negative bar by
       being under it (the guard against a positive lone max met only by sign does not apply).
     - docs/crossings.md (the run of 2026-12-23 12:59 UTC on this issue's working tree over cd6b6d2, the design
       point's devices unchanged since): every row met; least margin 46.838 deg at ff_hrc_m40_5v5, worst THD
       -56.739 dB at sf_125_3v0; the prediction reads -1.58 to +5.06 deg off the bench (+5.06 at ff_hrc_m40_3v0,
       +4.61 at ff_hrc_m40_5v5: the cold ff crossings, where the 52 deg target's 7 deg over the limit holds).
       tests/test_crossings.py: the captured loop and tran runs, garbled lines, the bars just past, the THD miss
       note, the margin table in both orders and a missing prediction.
     - The engine holding the crossings (DR-42).
   * - DR-51. pytest took 483 s in CI, over its 6-minute line.
     - Third review, item 6: 557 tests in one process; the engine's second sizing alone takes about three minutes on
       8 cores, and the single-thread ngspice runs (two 200-copy Monte Carlo decks, about a minute each) left the
       other cores idle.
     - medium (the CI bound held)
     - ``make test`` runs pytest as four groups at once (the second sizing, the sizing tests, the Monte Carlo
       tests, the rest), each printing its ten slowest tests; the narrowed-input test that checks the chosen
       devices runs without the proof (the proof of that point runs in the second sizing and in the two-runs test).
       No case or corner was dropped.
     - .ci/run's step times (the closing note of the issue).
     -
   * - DR-52. The all-NMOS-II inductor leaves Eq. 2.109, and oscillates, far below the local pole pair (design review
       R3-1).
     - The committed follower's devices wired as the inductor (M2's gate at 1.9 V, 2 pF MIMs at the port and at V3):
       Eqs. 2.107 and 2.109 give 40.7 MHz and Q_R 42.1 with this project's Fig. 2-47 elements; V2/V1 lags 3.7 deg
       at 20 MHz (the local loop's lag grows from DC, about omega C4/gm4), and the whole cell's pole pair sits at
       38.7 MHz in the right half-plane. Fig. 2-49's redraw (C_1 = C_3 = 2 pF, RS2 40 kohm, gm2 68 and gm3 52 uS)
       has b/a 1.02 at tt_27_3v3.
     - high
     - The engine predicts f_R and Q_R from the whole cell's pole pair (wicket_sizer.model.nmos2_inductor: the
       follower's nodal model with IN at AC ground, SNS on OUT, no CC or RZ; det(G + sC) = 0), so the loop's lag,
       M3's Cgd and the IBIAS node move Q_R as in the cell; Eq. 2.37's phase term b = a - omega_R/Q_R against Fig.
       2-47's loss term a is printed, and a target with b above a/2 is refused with the reachable Q_R range of the
       split scan and the way out. A run whose simulated Re Z at the \|Z\| peak is zero or less is recorded unstable,
       a miss of every figure, and never stops ``make gyrator``.
     - tests/test_gyrator_nmos2.py ``test_r3_1_lag_and_instability_of_the_follower_devices`` (lag 3.7 deg within
       0.5; pole pair within 10 % of the review's 39.8 MHz, Q_R negative), ``test_unstable_sweep_is_recorded_not_
       fitted``, ``test_zero_re_z_at_the_peak_is_unstable``; ``make gyrator``: fig_2_49 unstable in ngspice at
       tt_27_3v3 (Re Z -185 kohm at 2.406 MHz, the model's pair at 2.406 MHz) and ss_125_3v0, stable at
       ff_m40_5v5 (Q_R 54.8 against the model's pair just past the axis).
     -
   * - DR-53. The pooled acceptance can't fail the all-NMOS-II equations (design review R3-3).
     - 27 CG-CS runs within 15 % and six all-NMOS-II runs that all miss pool to 27/33 = 81.8 %.
     - high
     - The 80 % rule holds for each cell on its own with at least ten runs a cell, and over both together;
       ``make gyrator`` prints each cell's table and the pool, and exits 1 where any fails.
     - tests/test_gyrator_nmos2.py ``test_nmos2_count_rule`` (8 of 10 met, 7 of 10 not, 9 of 9 not: under ten
       runs), ``test_cgcs_count_rule`` (the same for the CG-CS cell), ``test_pool_cannot_hide_a_failing_cell``
       (R3-3's figures, and 7 of 10 beside 27 of 27).
     -
   * - DR-54. A phase lag makes R_p negative while Q_R stays positive, and the fit refused it.
     - First run of the all-NMOS-II cases: lo_1m_q10 at tt_27_3v3 (b/a 0.05) fitted with 1/(R_p C_p) = -1.47e4 1/s,
       and ``inductor_fit`` raised "no positive R_p" on the model's and on ngspice's sweep alike: Eq. 2.35 moves
       the lag into the denominator's s term, which Fig. 2-27(b) reads as a negative R_p.
     - medium
     - ``inductor_fit(..., negative_rp=True)`` takes an R_p of either sign where Q_R is positive; the CG-CS check
       keeps the strict reading.
     - tests/test_gyrator_nmos2.py ``test_fit_reads_r_p_of_either_sign`` (R_p +-150 kohm, exact to 1e-6; the strict
       reading still raises on the negative one).
     -
   * - DR-55. A refusal contradicted its own reachable range.
     - First run: mid_50m_q18 (f_R 50 MHz, Q_R 18, I1 20 uA) was refused as "out of reach" while the same message
       gave 0.58 to 25.8 as reachable: the first guess of Eqs. 2.107 and 2.109 has no root past the losses' own
       largest Q_R, which the loop's lag lifts. A sized point at b/a 0.65 was also refused where the other split
       held the rule, and a split scan point of a 15 fF MIM could not be drawn.
     - medium
     - A target tries the larger C_1, then the smaller, then the split scan's point nearest its Q_R; each is held
       to the phase rule and to its f_R and Q_R within 2 % with the MIMs as drawn (2 um sides at least, 0.01 um
       grid); the scan reports only drawable splits.
     - ``make gyrator``: mid_50m_q18 sized and proven (Q_R 18 against ngspice's 19.63); tests/test_gyrator_nmos2.py
       ``test_refusal_reports_a_reachable_range_that_holds`` (0.9 of the reported largest sizes),
       ``test_refusal_names_case_corner_reach_and_way_out``.
     -
   * - DR-56. The table solve found no operating point with RS2 drawn at a large drop.
     - Fig. 2-49's redraw (RS2 40 kohm, 400 mV): M3's source passed the table's VSB at the solve's upper bracket
       end, the lookup raised, and the solve reported no output voltage though one lies inside.
     - medium
     - The follower's solve treats a VSB past the table at a bracket end like a v2 past it (the sign of a too-high
       or too-low OUT) and checks the root it finds, as before.
     - ``make gyrator``: fig_2_49 and the RS2 cases solve at all three corners; the committed follower's point is
       unchanged (tests/test_reproducible.py).
     -
   * - DR-57. L_eq reads 16 % off at ff_m40_5v5 on the short devices.
     - mid_20m_q1 and hi_50m_q5 at ff_m40_5v5: L_eq 2.17 against 1.865 uH and 3.876 against 3.328 uH; gm2 and gm3
       read 8 % under ngspice's [gm] there. ngspice's [id] of M2 (28.6 uA) exceeds MB2's (21.3 uA) that feeds it
       alone in that run, so its [gm] is not the gm at the mirror's current; the cause was not found.
     - low (listed misses; the acceptance holds)
     - None yet: the misses stay listed in the report.
     - ``make gyrator`` (build/reports/gyrator_nmos2.md).
     - The cause of the [id] gap at ff_m40_5v5.
   * - DR-58. CG-CS refusals did not say what to change.
     - Review of unseen targets: f_R 50 MHz, Q_R 10, I2 20 uA, L 0.5 um and gm/ID 10 refused with the solver's own
       text; f_R 5 MHz, Q_R 1.5, I2 2 uA, M1 L 1 um gm/ID 5, M2 gm/ID 14 refused with "M1: W = 0.264 um is under
       the kit's 0.42 um", naming neither case, corner nor way out.
     - medium
     - Every refusal of the CG-CS sizing names the case, the corner, the limit, the best figure reachable and the
       input that lifts it (wicket_sizer/sizing/gyrator.py). The largest Q_R past the losses is 1/2 sqrt(1 + gm1'
       gm2'/(g_p g_x)), whatever f_R, and more I2 at one I1/I2 leaves it (2.016 to 2.018 from 5 to 40 uA); the
       levers are a longer M2, more I1 against I2 and a higher gm/ID of M1. A too-narrow device widens with a
       longer L, a higher gm/ID (the current density falls as gm/ID rises: 6.2 uA/um at gm/ID 5, 0.75 uA/um at 14,
       nfet L 1 um; the review's "a lower gm/ID" would narrow it) or more current. The old advice of a C_x floor
       ("a lower gm/ID of M1 or a longer M2") and of a MIM over 200 um ("raise the bias current") pointed the
       wrong way and was replaced. An L off the tables' grid was an uncaught TableError; it is now a refusal.
       The committed cases size to the same devices and capacitors as before (all 25 design points equal).
     - tests/test_gyrator.py ``test_refusal_past_the_losses_names_the_largest_q_r_and_its_levers``,
       ``test_reported_largest_q_r_is_the_edge_of_what_sizes`` (0.97 of it sizes, 1.03 is refused),
       ``test_refusal_of_a_narrow_m1_names_the_width_and_the_three_ways_out`` (drawn at 3.19 uA, refused at
       3.17 uA).
     -
   * - DR-59. Even finger counts stop ngspice on the all-NMOS-II inductor's narrow pairs.
     - The follower's draw with even counts for the matched pairs, run for the inductor's cases: lo_1m_q10's M1/M2
       (6 um) became 2 fingers of 3 um, and at ss_125_3v0 ngspice stopped: "Fatal: Pclm = -1.17396 is not
       positive" in BSIM4 bin nhv_model.26 (L 1 um, W 3 um).
     - medium
     - The inductor is not laid out, so its pairs keep the finger counts their widths give: its sizing calls the
       follower's draw with even_pairs off (wicket_sizer/sizing/nmos2_inductor.py). The follower's own points are
       drawn with even counts (R3-5); a narrow finger is proven by ngspice before it is written.
     - ``make gyrator`` (acceptance unchanged: both cells' figures as before); tests/test_sizing.py
       ``test_even_fingers_for_a_matched_pair_and_the_inductor_keeps_its_own``.
     - A model-bin check of drawn fingers (the kit's bins whose parameters go out of range) before ngspice runs.
   * - DR-60. Stage 2 scaled every I1 from one reference, which even counts made wrong.
     - With even finger counts the reference of each density sat at I1 = 10 uA (the middle pair of the grid once
       I1 = 30 uA drew none), where M1/M2 are 4 fingers of 6.1 um; scaled to 20 uA (6 fingers of 8.2 um) the
       committed point's densities read 55.6 MHz and 52.9 deg at stage 2 against 59.9 MHz and 53.6 deg exactly,
       and the screen dropped the point.
     - medium
     - Stage 2 scales each (I1, I3) from a reference drawn at its own I1 (the middle I3 of that I1's pairs), solved
       at the window's three points at every corner (wicket_sizer/sizing/follower.py, size).
     - tests/test_sizing.py ``test_stage2_scaled_figures_against_the_exact_worst`` (the reference at the design
       point's I1).
     -
   * - DR-61. Where a pair's dummies sit moves the bandwidth and the margin.
     - The committed point of commit abf97a8 drawn with even counts, proven on its schematic (the engine's proof,
       the wiring allowance of that commit) at ss_125_3v0 and ss_m40_5v5: no dummies 60.2 MHz and 51.9 deg; both
       pairs' dummies on v4 (M1's and MB1's drains, M4's gate in the local loop) 56.5 MHz at ss_125_3v0 (-6 %);
       both on v3 60.6 MHz and 50.8 deg; the nfet's on v3 and the pfet's on v4 58.2 MHz and 52.7 deg.
     - medium
     - The pairs are drawn M2 M1 M1 M2 ... and MB2 MB1 MB1 MB2 ..., so the dummies share v3, where CC's Miller
       capacitance dwarfs them (wicket_sizer/layout/placement.py; netlist.PAIR_DUMMIES). The engine's model holds
       the dummies (off, on their drain, no drain junction of their own: wicket_sizer/model/follower.py), so the
       engine ranks points with them.
     - tests/test_operating_point.py ``test_pair_dummies_in_the_operating_point``; the engine's proof in ``make
       size`` and the bandwidth and phase_margin rows of ``signoff run``.
     -
   * - DR-62. The dummy rule did not fit the rows drawn (design review R3-2).
     - The structure check on the layout of commit abf97a8: "FAIL M1/M2 dummies: the gate past the left end, at
       (1.390, 14.970) um, is on another diffusion island; the gate past the right end, at (16.840, 14.970) um, is
       on another diffusion island" and the same for MB1/MB2 (MB0's and MB3's fingers beside an island with no
       dummy of its own).
     - high
     - Each matched pair is drawn on a diffusion island of its own with a tied-off dummy at each end, sharing the
       end finger's drain (wicket_sizer/layout/placement.py, matched; rows.py draws a dummy inside a row with its
       own li bar and its tie-side stripe on the tie net's track); the schematic holds the dummies
       (wicket_sizer/netlist.py, PAIR_DUMMIES), so LVS compares them. The check requires the next gate past each
       end on the same island, with the same L and W, its poly on VSS or VDD by KLayout's net extraction.
     - ``make structure``; tests/test_structure.py ``test_dummy_removed_fails`` (both ends, both rows),
       ``test_dummy_length_against_the_grid``, ``test_dummy_off_its_tie_fails``; the fault ``no_dummies`` in
       ``signoff run``.
     -
   * - DR-63. M1/M2 were not common-centroid (design review R3-5).
     - The structure check on the layout of commit abf97a8: "FAIL M1/M2 common centroid: the gate centroids are
       apart by (-0.258, 0.000) um" (nf = 5 each, drawn ABBAABBAAB: 0.2 of a 1.29 um pitch).
     - high
     - The engine draws each device of a matched pair with an even finger count (M1/M2: the next even count of
       fingers no wider than the tables' finger; MB1/MB2: the nearest even count of unit fingers), and the layout
       draws them finger by finger, ABBA repeated; the check's rule is exact to the 5 nm grid and also asks the
       design point's count of each.
     - tests/test_structure.py ``test_abab_fails_by_one_pitch`` (1.290 um, one pitch),
       ``test_one_finger_taken_off_fails``, ``test_centroid_against_the_grid`` (5 nm passes, 6 nm fails, both
       ways); tests/test_sizing.py ``test_draw_keeps_eq_2_76_with_whole_fingers``.
     -
   * - DR-64. The structure check's first net extraction joined nothing.
     - The first run of wicket_sizer/layout/check.py on the layout of commit abf97a8 read every gate's poly and
       source/drain as on no net ("no nfet gate on SNS"): KLayout's LayoutToNetlist forms nets only on layers
       declared conductive with connect(layer), and the derived layers (poly less the resistor body, diffusion less
       poly) were only joined to others.
     - high (every pair rule could not be judged)
     - Every conductor is declared with connect(layer) before the layers between are joined.
     - tests/test_structure.py ``test_clean_layout_passes_every_rule``, ``test_pair_not_found_fails``.
     -
   * - DR-65. A floating dummy counted as a mirror finger.
     - A cut copy with MB1/MB2's right dummy's poly cut off below the diffusion: the dummy's poly was on an unnamed
       net, not VDD, so the finder that took MB2 as "a pfet not on VDD on M2's drain" took it as MB2's, and the
       dummies rule named MB3's finger on another island instead of the floating dummy.
     - low
     - MB1 and MB2 are the pfets whose gate is IBIAS on M1's and M2's drains.
     - tests/test_structure.py ``test_dummy_off_its_tie_fails``.
     -
   * - DR-66. After the layout fix no point of the choices met the margin target at IBIAS 20 uA.
     - With even counts and the dummies on v3, the committed choice (I3 360 uA, CC 20 um, RZ 3.5 um) was proven at
       50.8 deg at ss_m40_5v5 against the 52 deg target, and at 49.1 deg once the wiring allowance was fitted to the
       new layout. ``make size`` found no point in four recorded attempts at IBIAS 20 uA with pfets L 3 um: the
       choices' grid refined (CC 18.5 and 21.5 um, RZ 3.25, 3.75 and 4.25 um; stage 3 tries 40 candidates where it
       tried 12), I1 up to 40 uA, and the sinks at L 1 um; each refusal named the closest candidate. With pfets at
       L 4 um it met the targets (proof 59.9 MHz, 54.5 deg) with MB3 in 72 fingers, whose extraction took the dc
       bench at ss_125_3v0 4 min 21 s where the 36-finger block took 2 min 2 s (DR-29).
     - high
     - IBIAS 30 uA (MB0 three unit fingers): the engine chose I1 20 uA, I3 360 uA, CC 20 um, RZ 3.25 um, pfets L 3
       um, and proved 59.4 MHz at ss_125_3v0 and 52.4 deg at ff_125_3v0; the supply current predicted 450.6 uA
       (target 475 uA). The wiring allowance is fitted to the layout of the old choice drawn with even counts
       (designs/wicket_follower.wiring.toml names it). l_pfet_um keeps 3 um alone.
     - ``make size``; tests/test_reproducible.py (the point sized again); every row of ``signoff run``.
     - The engine's margin at ss_m40_5v5 reads about 5 deg above the proof (56.9 against 52.0 at the old point);
       N-tap rows by the latch-up distance, so a wide pfet block stays light (DR-29).
   * - DR-67. The pairs' dummies on v3 slow the dc bench's convergence three times over.
     - ``signoff run`` of commit 7ac8025's point took 56 min 30 s (spec 882 s, faults 2508 s, where commit abf97a8's
       CI took 523 s and 561 s). ``signoff sim signoff/follower.toml dc --corner ff_m40_5v5`` took 7 min 19 s on
       this layout and 2 min 15 s on commit abf97a8's. On this extraction alone, in ngspice with ngbehavior hsa as
       signoff runs it, the dc bench took more than 5 min; with the four dummy devices taken out of the extracted
       netlist, 1 min 56 s. Off devices on v3, the high-impedance node, take the hsa solve to gmin stepping at
       more sweep points.
     - high (the CI bound of 45 minutes is missed)
     - Two fixes (2026-12-24). The nfet pair's dummies have their outer side on v3, the shared drain, so that no
       off channel runs from v3 to VSS (netlist.PAIR_DUMMIES, the layout's pair_dummy, the model's dummies with
       VDS 0 and their outer side's junction on v3); the pfet pair's stay on VDD. And the dc, offset, tran and
       window benches set ngspice's KLU solver (``.options klu``). Trials on this extraction at ff_m40_5v5, one
       ngspice run each on a loaded machine (Sparse is ngspice's default solver): as drawn, Sparse more than
       7 min and 177 gmin steppings, KLU 121 s and 177; the two nfet dummies taken out, KLU 24.5 s and 37; their
       outer side on v3, Sparse 148 s and 37, KLU 28.7 s and 36; all four dummies' outer sides on v3, KLU 52 s
       and 63 (the pfets' with the outer side on v3 cost steppings again); the pfet dummies taken out, KLU 99 s
       and 175. Options that did not help (KLU): itl2 200 (177 steppings), gmin 1e-15 (179), abstol 1e-10 (177),
       reltol 1e-4 (177), the extraction's resistors above 1 Gohm taken out (182), the dummies' gate, source and
       body on the VSS label's own node (178). Both solvers gave the same
       figures on the same netlist (gain_min 0.9991549, gain_max 1.001767, idd_ua 458.4462 in ``signoff sim``,
       11 min 7 s against 2 min 21 s). KLU runs no .noise, so the noise bench keeps the default (a trial with
       KLU in every simulation left the output_noise row unmeasured); the ac and loop benches keep it, as the
       engine's proof runs them. The outer side on v3 moved the proven margin: the committed choices' point
       (CC 20 um, RZ 3.25 um) read 51.98 deg at ff_125_3v0 against the 52 deg target; RZ 3.375 um read 50.3 deg
       at ss_m40_5v5; IBIAS 40 uA did not help (51.69 deg at ff_125_3v0). RZ 3.27 um is added to the choices.
     - ``signoff run`` (spec and faults times); ``.ci/run``'s step times; tests/test_netlist.py and
       tests/test_operating_point.py (the dummies' nets and bias).
     - ``.ci/run`` under 45 minutes on a clean clone; the dc bench still takes gmin stepping at about a sixth of
       its points with the dummies on v3 (36 of 203 at ff_m40_5v5), whose cause is not found.
   * - DR-102. The datasheet and the model's section omitted their conditions.
     - A real IBIAS sink, pin capacitance, or a load other than 1 pF.
     - low
     - Both name them: ideal IN and IBIAS sources; the model's 1 pF.
     - ``make datasheet-check``.
     - None.
   * - DR-101. R4-5: the specification's wording, as the benches read it.
     - The draft's -3 dB point, Q_p at -90 deg, the input's DC level, the offset rows and a copy's f_c under
       mismatch (design review round 4, R4-5).
     - low
     - The tuning routine measures f_-3dB at H_0 - 3.01 dB with H_0 at 1 kHz; q_p is the post's fit of H(jf) from
       f_c/3 to 3 f_c (wicket_sizer.pole_fit); every bench's input sits at the window's middle, 1.9 V; the offset
       is one row, vos_mv, tuned to fc_hi.
     - tests/test_tune_bench.py, tests/test_pole_fit.py, tests/test_lowpass_benches.py.
     - A copy's f_c under mismatch at its master's IBIAS (issue 34, item 5): not run.
   * - DR-100. R4-3: the lowpass's runs within CI's budget.
     - A tuned Monte Carlo by bisection was estimated at 55 to 70 minutes (design review round 4, R4-3).
     - medium
     - The tune routine is a scan of 6 points and 8 secant steps a cutoff; the offset runs at fc_hi alone.
       ``make lowpass-schematic`` (all five benches at the 13 corners, the offset's 40 samples each) took 67 s on
       8 cores in the run of 2026-12-25 03:07 UTC at commit aac9bb7 (docs/lowpass_schematic.md's run).
     - .ci/run's step times (``make test`` runs ``make lowpass-schematic``; ``make lowpass-size`` is a step).
     - The extracted runs (issue 34).
   * - DR-99. The lowpass's gain at 5.5 V fell under 0.98 with mirrors of L 3 um.
     - With the mirrors at L 3 um and gm/ID 6.75 the gain over the window held at 1 of 26 tuned points
       (docs/lowpass_attempts.md, pfets_short) against the committed point's 7: at 5.5 V MB3 sits at VSD 3.6 V,
       and its output conductance, times k, against M2's gm sets H_0 (the plan's section 2c).
     - medium
     - The mirrors at L 4 um (the grid's longest) and gm/ID 9, wider for their headroom at 3.0 V.
     - docs/lowpass_attempts.md (pfets_short: the gain held at 1 of 26 points against the committed point's 7).
     - Nothing.
   * - DR-98. The engine's Q_p was the model's pole pair, which the bench does not read.
     - At the committed point at tt_27_3v3, 5 MHz: the model's pole pair 0.590, the post's fit of the model's own
       H(jf) from f_c/3 to 3 f_c 0.650, the bench's fit of ngspice's 0.663: the other poles and zeros move the
       fitted pair by 10 %, and the first C3 chosen on the pole pair put q_p at 0.70 to 0.84 on the schematic.
     - high (a q_p row miss chosen by the engine)
     - predict() fits the model's response as the post fits the bench's (q_p; the pole pair stays as q_p_pair);
       the candidates are proven in the order of their predicted worst miss until the tune bench's rows hold.
     - docs/lowpass_table.md (Q_p within 10 % at the three corners and both cutoffs); tests/test_lowpass_sizing.py.
     - Nothing.
   * - DR-97. The kit refuses some drawn nfet geometries at every corner.
     - A sink drawn at gm/ID 3 or 2.75, L 3 um (M3 6.38 um or 5.44 um in two fingers): ngspice stops with "Pclm =
       -0.0734 is not positive" in BSIM4's parameter check of the bin; a scan of nf = 2 at tt_m40_3v0,
       tt_125_3v0 and ss_m40_3v0 (one device a deck, a script not committed) found 5.5 to 7 um refused at L 3 and
       4 um, none at L 2 um.
     - medium (a candidate's predictions stood for a netlist no simulator can run)
     - The engine's kit_check puts every geometry of a candidate alone into a deck at each corner's process and
       temperature and refuses the candidate, naming the device and corner.
     - tests/test_lowpass_sizing.py (6 um in two fingers at L 3 um refused at tt_m40_3v0, 8.52 um taken).
     - Nothing.
   * - DR-96. R4-2, the window: the lowpass's gain over the 1.4 to 2.4 V window fails at the least tuned currents.
     - docs/lowpass_schematic.md: gain_min held at 7 of 26 tuned points, worst 0.285 at ff_m40_5v5, 5 MHz; every
       5 MHz point misses (0.28 to 0.86), and at 10 MHz the cold ff and the 125 C, 3.0 V points (0.929 to 0.969).
       Dc sweeps from 0.8 to 3.0 V in a study script (not committed) put the failing edge at the window's top at
       5 MHz (IBIAS 2.4 to 7 uA: V_GS3 and V_GS4 hold v3 and v4 too low for M2 and M1 there) and at its bottom at
       10 MHz, 125 C and 3.0 V (M4 out of saturation at the largest currents). The tuned currents span 9 to 1 over
       the corners and the octave (2.49 to 22.7 uA), and no one density of M3/M4 (Eq. 2.76) holds both ends.
     - high (a binding row missed)
     - None found: five attempts (docs/lowpass_attempts.md: the pair stronger and weaker, the sinks denser, the
       capacitors larger, the mirrors shorter) held the window at 1 to 8 of 26 points. The window was not moved:
       it is the project's 1.4 to 2.4 V (the plan's section 2c).
     - signoff/pending lowpass:spec:gain_min/schematic; the dc bench in ``make lowpass-schematic``.
     - A cell that holds the window over a 9:1 current range (switched capacitors, or a level shift at v3 and v4
       that does not scale with the current).
   * - DR-95. R4-1, THD: -50 dB at f_c/10 is out of reach of this core with a 1 V window.
     - docs/lowpass_schematic.md: thd missed at all 26 tuned points, best -38.7 dB (ss_125_5v5, 10 MHz); at 5 MHz
       the window's top clips the 1 Vpp sine (-15.6 dB at ff_m40_5v5). Analysis: M2's Vgs carries |1 - H| = 0.142 of
       the input at f_c/10 (71 mV peak of 0.5 V), and its second harmonic, referred to the input, is
       (a2/gm) v^2/2: a square-law M2 gives v^2/(4 V_ov) against the input's peak, -50 dB at V_ov near 0.8 V; the
       window's bottom (1.4 V less V_GS2 must hold M4 in saturation) leaves M2 near weak inversion.
     - high (a binding row missed)
     - The engine predicts THD from the error voltage and M2's Vgs-I curve (tests/test_lowpass_sizing.py against
       the square law's closed form; docs/lowpass_table.md, within 3 dB at 10 MHz, 7 to 17 dB low at 5 MHz where the
       window clips, which the model does not hold). Attempts: M2 at gm/ID 6 reached -44.1 dB at one point and lost
       the window (gain held at 2 of 26), at gm/ID 15 -31.0 dB at best (docs/lowpass_attempts.md).
     - signoff/pending lowpass:spec:thd/schematic; the tran bench in ``make lowpass-schematic``.
     - A degenerated input or a loss M2 does not feed, with a window that can pay for it.
   * - DR-94. The tuning routine moved off a converged root.
     - The engine's proof (tune bench, tt_27_3v3) of a first sized point (its run not committed): the secant steps
       reached 10.00001 MHz, then two equal
       residuals made the step's denominator 0, the routine took the bracket's middle, and the reported point read
       8.99 MHz: fc_err_pct 10.09 %.
     - high (the cutoff row failed on a tuned cell)
     - A step whose last two residuals are equal stays where it is; the bisection is kept for a step that leaves
       the bracket.
     - ``signoff sim signoff/lowpass.toml tune --schematic``: cutoff 0.171 % at worst over the 26 points
       (docs/lowpass_schematic.md); tests/test_tune_bench.py.
     - Nothing.
   * - DR-93. Judging the reference range by its two ends called reachable cutoffs out of reach.
     - A first hand-sized cell (a study, not committed) read H_0 -29.9 dB at IBIAS 100 uA (the cell out of its
       headroom), so its f_-3dB at the range's top (5.8 MHz) was under 10 MHz, and the routine ended at 100 uA with
       fc_err_pct 41.8 %, though 10 MHz lay near 9.8 uA.
     - high
     - The routine scans 6 points up the range and takes the first crossing from the bottom; the model's tuning
       law scans the same way.
     - tests/test_tune_bench.py (a stand-in whose gm collapses above 50 uA: IBIAS as its closed form gives); a listed miss
       (strict xfail): a collapse inside the scan's interval that holds the crossing (30 uA) hides it.
     - A scan that finds a crossing between two points both below the cutoff.
   * - DR-92. The lowpass's tuning law from the tables puts IBIAS 10.7 % above ngspice's.
     - The lowpass's model (wicket_sizer.model.lowpass: the core's DC solve with MQ and MBQ at v3, the tuning law by
       a bracketed root of log f_-3dB against log IBIAS) on the committed core with MQ and MBQ at tt_27_3v3, C1 3 pF,
       C3 4.6 pF: the model's IBIAS for f_-3dB = 15 MHz is 14.83 uA, where ngspice reads 16.13 MHz; ngspice puts
       15 MHz at 13.39 uA (two AC runs, f_c going as IBIAS to the power 0.71). The tables read M2's gm 6.8 % low
       there (M2 48.96 um in 6 fingers: the kit's W bins and the grid's VSB steps, DR-88); M3's, MQ's and the
       mirrors' gm within 0.5 %. The engine's tuning law is to hold 10 % of the benches' tuned IBIAS (issue 33).
     - medium (the lowpass's tuning law and its prediction of every tuned row)
     - None yet: the DC solve with the loss holds v3 and OUT within 10 mV and MQ's current within 5 % of ngspice;
       the tuning law's miss is M2's gm. To be closed with the lowpass's sizing: its pair drawn in whole fingers of
       the tables' width (signoff's mode bins by the finger, DR-88), or the tables' width axis.
     - tests/test_lowpass_model.py: the DC solve against ngspice's operating point; the tuning law against
       ngspice's tuned IBIAS, a listed miss (strict xfail) at 10.7 % against the 10 % bound; a cutoff out of the
       reference range refused.
     - The lowpass's sizing and benches (issue 33) drew M1/M2 of 20.8 um in 4 fingers at L 2 um: the committed
       design point's predictions against its proof put the tuning law within 10 % of the tune bench's IBIAS at 20
       of the 26 tuned points and 16 to 19 % high at the six -40 C points at 5 MHz (IBIAS 2.4 to 3.4 uA, M2 in weak
       inversion); the pair drawn in whole 10 um fingers (a trial, not committed) left those six unchanged (17 to
       19 %), so the finger is not their cause. Their cause is not found.
   * - DR-91. The lowpass's transfer had no model on the core.
     - The lowpass (step 8a) is the core with M1's gate on OUT, C1 and C3, and a Q-setting loss at v3 (MQ, an nfet
       diode of M3's L, fed by its own pfet mirror MBQ); its Q_p, H_0 and stopband rest on Eq. 2.99 with that loss,
       which the project did not hold against a simulation.
     - medium (the next block's sizing)
     - wicket_sizer/model/lowpass.py: the core's stamps, MQ and MBQ by the core's own device stamp, C1 and C3, and
       its transfer and pole pair (the complex pair nearest Eq. 2.100's w_p: the IBIAS node adds a real pole and a
       zero below it at a large MBQ); Eq. 2.99 and Eq. 2.100 in the general form with a loss g_Q at v3
       (wicket_sizer.equations.follower, g_Q = 0 as printed, Table 2-3 still reproduced).
     - tests/test_lowpass_model.py: the committed core with MQ (k = 1.11) and MBQ at tt_27_3v3, C1 3 pF and C3
       4.6 pF, ngspice's device figures in the model against ngspice's AC run within 2 % and 2 deg from f_p/10 to
       10 f_p; the pole pair against Eq. 2.100 of the elements (f_p 24.4 against 24.9 MHz, Q_p within 10 %); H_0
       0.9682 by Eq. 2.99 against 0.9714; the loss left out or of the wrong sign fails. tests/test_equations_follower.py
       (the general form against the hand forms, the loss's bounds).
     - The lowpass's cell, sizing and benches (issue 33): H_0 of this probe is 0.971, under the row's 0.98, through
       g_1 (g_3 + g_Q).
   * - DR-90. The core's model lived in the follower's modules, and two check modules imported each other.
     - sizing/nmos2_inductor.py took the device lookup, the DC solve and the nodal stamps from model/follower.py and
       the densities and draw rules from sizing/follower.py; table/gyrator.py and table/nmos2_inductor.py imported
       each other (the first inside its main).
     - low
     - wicket_sizer/model/nmos2_core.py (the device lookup, the DC solve as Core, the nodal stamps, Fig. 2-39's
       components) and wicket_sizer/sizing/nmos2_core.py (densities, the draw rules, RS1 and RS2); each cell's model
       adds its own elements (the follower's CC, RZ and load; the inductor's C1, C3 and port; the lowpass's MQ,
       MBQ, C1 and C3). `make gyrator` runs wicket_sizer.table.inductors, which reads both cells' checks.
     - tests/test_imports.py (no two modules import each other; a planted pair found at the top or inside a
       function); tests/test_gyrator_nmos2.py (both cells' 64 runs sized as tests/cases/gyrator_predictions.json,
       written at commit 656d2e4 before the move, number for number); tests/test_reproducible.py (the design point
       byte for byte) at commit 0a20200.
     - Nothing.
   * - DR-89. The all-NMOS-II inductor's Q_R missed at ff_m40_5v5 and at some low currents.
     - The check's report at commit aa5ceda and again at 656d2e4: lo_1m_q10 at ff_m40_5v5 10 predicted against 5.42
       simulated, lo_2m_q2_rs there 2.0 against 1.04 (+92 %, the worst), mid_10m_q5 there 5.0 against 3.80,
       rs_5m_q15 at tt_27_3v3 15 against 25.2, lo_2m_q25 25 against 35.0, mid_1m_q10 10 against 13.0. Two causes,
       found by runs outside the project's code (2026-12-24): ngspice's own device figures put into the model
       (Q_R then within 0.1 % of the simulated on nine runs, so the model's circuit is whole) and one quantity
       swapped at a time: (1) at 5.5 V and -40 C the pfet mirrors at |VDS| 4.3 V carry
       BSIM4's impact-ionization current isub, some 4 % of ID, whose slope in VDS is 2 to 3.5 times MB2's gds,
       a loss at v3 the tables and the model left out; (2) M2's gds, whose lookup is 0.68 to 1.61 times ngspice's
       from the kit's W bins (DR-88) and the grid's VSB and VDS steps.
     - high (the filters' Q_p and Q_0 rest on this model)
     - The tables save isub; the DC solve reads the drain's current (the channel's and isub, as ngspice's i(VD)
       is); the lookup gives isub's slopes in VDS and VGS from its logarithm across the grid interval, and the
       core's stamp puts them from drain to body. Q_R is judged: within 25 % on 80 % of the runs. Six cases in the
       filters' range (f_R 3 to 20 MHz, Q_R 0.7 to 3, I1 2 to 20 uA) at three corners were added before they were
       simulated. At commit 5d05633: Q_R within 25 % on 45 of 55 runs (81.8 %, met); lo_1m_q10 at ff_m40_5v5 10
       against 8.08, mid_10m_q5 there 5.0 against 5.58; gm, L_eq and f_R on 50 of 55 (the two L_eq misses at
       ff_m40_5v5 are gone).
     - tests/test_isub.py: isub and its slope against ngspice at ff_m40 (within 5 % and 10 %), the drain's current
       as i(VD), the stamp by hand, a table without isub refused, and the run that isolates the cause
       (lo_1m_q10 at ff_m40_5v5: Q_R 10.0 with isub, 14.8 without, simulated 8.08); tests/test_gyrator_nmos2.py
       (the count rule 44 of 55 met, 43 of 55 not; the 25 % bound in both senses); ``make gyrator``.
     - Q_R misses left (printed): lo_2m_q25 at tt_27_3v3 25 against 35.0, rs_5m_q15 15 against 25.2,
       lo_2m_q2_rs at ff_m40_5v5 2.0 against 1.53, flt_20m_q3 at tt_27_3v3 3.0 against 4.52 (M2's W bin,
       DR-88), and the refused, unstable and unfitted runs.
   * - DR-88. The tables read gds of M1 and M2 27 to 35 % above ngspice, and M4's 29 % under.
     - ``make table`` at aa5ceda and at 656d2e4: gds M1 1.585 against 1.243 uS at tt_27_3v3 (+27.5 %), +34.2 % at
       ss_125_3v0, +27.3 % at ff_125_3v0; M2 the same; M4 -29.2 % at tt_27_3v3. The kit's 5 V nfet is binned by
       width (nhv_model: 0.42, 0.75, 1, 3, 5, 7, 15, 20 and 1010 um at L = 1 um) and its gds per um moves by tens of
       per cent across and between bins; the tables hold one 10 um finger scaled by W. ngspice's default mode (the
       project's runs) bins a device by its whole W: M1 (48.96 um in 6 fingers) reads as one finger of 48.96 um,
       1.396 uS at the table solve's bias where the 10 um finger scaled reads 1.715; signoff's mode (hsa) bins by
       W/nf: the drawn M1 reads as its own 8.16 um finger, 1.934 uS. The lookup follows its finger (1.585 against
       1.715, the grid's VSB and VDS steps); M4 (one 3.19 um finger) sits between the grid's VDS 0.75 and 1 V, where
       its gds falls some threefold, which offset the bin's error at ss and ff.
     - medium (the lowpass's H_0 and the inductor's Q_R rest on gds)
     - The cause is the kit's binned model against one finger: the gds rows of M1, M2 and M4 name it. Not closed:
       a width axis in the tables (two fingers a bin, read linearly in 1/W) closed it in a trial outside the
       project's code (M1 and M2 within 0.1 %, M4 within 1.3 %), at a table file a width node, which the tables'
       5-minute line does not hold as built now; and the project's runs and signoff's bin a multi-finger device
       differently (DR-27), so the axis must follow one mode.
     - tests/test_kit_bins.py (the bins read from the kit's models; the drawn M1 in both modes against one finger
       of its whole width and of its own finger; the lookup against its finger); ``make table``'s gds rows.
     - The width axis in the tables and one ngspice mode for every project run.
   * - DR-87. The datasheet's offset samples differ between two extractions of one GDS.
     - The clean-clone CI of commit 8bf3284 signed off (SIGNOFF PASS: spec 275 s, faults 826 s, ``signoff run``
       1,101 s; pytest 270 s) and then went red at ``make datasheet-check``: docs/datasheet/offset.csv's sample 13
       read -3.3114 mV at the window's high end against the committed -3.3125 mV, where the samples were printed to
       0.1 uV. The Monte Carlo runs on the clone's own extraction, whose text differs from another's (DR-73).
     - low (a CI failure, not a wrong figure: the offset rows' margins are 13 to 14 mV)
     - The samples are printed to 10 uV (``OFFSET_DECIMALS``); the comparison keeps its one step of the last
       printed digit. The datasheet was drawn again from that CI's sign-off run (its 'Run:' lines name it).
     - tests/test_datasheet.py (the two readings agree as printed; a sample two steps off fails in both senses);
       ``make datasheet-check`` in the clean-clone CIs of commits 724fbde and 15dd9c2 (agreed within the printed
       rounding).
     - Nothing.
   * - DR-86. signoff's ngspice mode takes even the schematic's dc sweep to gmin stepping.
     - The fourth review's clean clone of commit aa5ceda ended SIGNOFF FAIL: the fault m4_half's dc bench had not
       finished after signoff's 60 minutes (3 to 8 minutes a corner on the extraction). Issue 24's fixes (DR-67)
       had already cut it: the clean-clone CI of commit de5c59b signed off with m4_half in about 600 s and the
       faults stage in 1,275 s. What stays: with ``ngbehavior=hsa`` (signoff's .spiceinit) the dc bench's sweep
       on the schematic, with no extraction and no dummies, takes gmin stepping at 182 of its 203 points against
       1 without it, and reads gain_min 0.99852 against 0.99964, so the cause is the mode, not the layout. An
       offset run on the extraction costs 3.2 s: 1.8 s to read the kit and the 7,884-resistor netlist, 1.4 s for
       its three operating points.
     - medium (the CI line; the gain rows' last digits, as DR-77 records)
     - None in the benches: the mode is signoff's setting, and overriding ngspice's init in a bench would judge the
       block under another simulator than the sign-off's. Trials on the offset bench that did not help: a
       .nodeset of the operating point (162 s against 100 s for the same runs), KLU (96 s against 100 s), one dc
       sweep in place of the three operating points. mb2_weak's 520 offset runs stay serial in signoff (DR-82).
     - ``signoff run`` in the clean-clone CIs of commits 8bf3284, 724fbde and 15dd9c2: SIGNOFF PASS each, spec
       275, 366 and 288 s, faults 826, 940 and 792 s (m4_half 369, 386 and 393 s; mb2_weak 821, 936 and 788 s;
       qr_swap 53, 52 and 59 s; fb_open, no_dummies and no_guard_ring under 10 s), against signoff's 60 minutes a
       fault; the figures above are from ngspice runs of the dc and offset benches' decks outside any check
       (2026-12-24).
     - The dc bench's sweep under hsa without gmin stepping (the cause inside the mode is not found).
   * - DR-85. Two tests ran again the Monte Carlo and extracted runs that ``make table`` and ``make model-check``
       had just run.
     - In the clean-clone CI of commit de5c59b, tests/test_offset.py's predicted-sigma case ran the table's
       200-copy Monte Carlo deck again (222 s), tests/test_model.py's doubled-pole case ran the model check's
       extracted benches again (211 s), and tests/test_operating_point.py's fixture ran the table's Monte Carlo it
       never read (114 s); each at four pytest groups at once, the first of them past conftest's 300 s limit
       once (DR-83).
     - medium (pytest's 6-minute line)
     - The predicted-sigma case reads ``make table``'s run (build/reports/runs/tt_27_3v3/offset) and fails unless
       its netlist is the one the committed point renders and its deck the one ``offset_deck`` writes with the
       fixed seed, so it can't read a stale or another point's run; ``handover.model.check`` takes the raw results
       of a run it was given (``keep=``, ``extracted=``) and the doubled-pole case reads the extracted side once;
       ``table.follower.simulate(..., offset=False)`` leaves the Monte Carlo out where the caller reads none.
     - tests/test_offset.py (the case fails and names ``make table`` when the run is missing); tests/test_model.py;
       ``make pytest``'s ten slowest stages in the clean-clone CIs of commits 724fbde and 15dd9c2: the
       predicted-sigma case and test_operating_point's fixture no longer among them, the doubled-pole case 92 s
       and 35 s (211 s before).
     - Nothing.
   * - DR-84. The second sizing inside pytest took 13 to 15 minutes.
     - tests/test_reproducible.py's sizing took 903 s in the fourth review's run of commit aa5ceda and 823 s in
       the clean-clone CI of commit de5c59b; ``make size`` alone took 12 min 37 s (75 min of processor time).
       Its stages read the tables' interpolation through general helpers, solved the whole nodal matrix once for
       every RZ of the compensation grid, and solved again the same DC points in the third stage.
     - high (pytest's 6-minute line and the 45-minute CI line)
     - The engine made faster, with no choice, corner or sample dropped: the tables' trilinear lookup written out
       on the solver's path, the nested DC searches keep their values by their arguments, the RZ grid solved by
       a rank-one (Sherman-Morrison) update of one factorisation per frequency, the third stage keeps its DC
       solves by point, and the corner solves are split over the pool in two parts. ``make size`` then took
       2 min 50 s (16 min of processor time) and wrote the committed design point byte for byte. .ci/run runs
       ``make size`` as its own step and fails where it changes the committed point.
     - tests/test_reproducible.py (the second sizing: 182 s in ``make pytest`` on the working checkout of commit
       8bf3284, 2026-12-24); tests/test_small_signal.py (many RZ by rank-one updates against a solve each, within
       1e-9; a garbled RZ refused); tests/test_sizing.py (the corner solve in parts equals one solve); .ci/run's
       sizing step in the clean-clone CIs of commits 8bf3284, 724fbde and 15dd9c2 (117, 135 and 97 s, under its
       3-minute line), and their second sizing inside pytest (182, 228 and 142 s).
     - Nothing.
   * - DR-83. A wall-clock limit decided a test's result.
     - The fourth review's first clean-clone run of commit aa5ceda went red where
       tests/test_offset.py's 200-copy Monte Carlo stopped at tests/conftest.py's 300 s limit with the machine
       carrying other runs; the second run, on a quiet machine, passed the same case. wicket_sizer/ngspice.py
       (600 s) and the crossings' runner (SIM_TIMEOUT_S) held limits of the same kind.
     - high (a verdict set by the machine's speed)
     - No runner or test in wicket_sizer/ or tests/ sets a timeout: every ngspice run is bounded by its own counts
       (its iteration limits, the deck's points and samples), and CI's limit bounds a hang. A run that fails still
       fails with its reason.
     - tests/test_tables.py (a failed run names its reason, with no wall-clock limit set; a garbled output
       raises); tests/test_crossings.py (a run that exits 0 with no or garbled output fails);
       tests/test_benches.py (the tests' runner fails a run with its log and sets no limit); the clean-clone CIs
       of commits 724fbde and 15dd9c2, green, pytest 319 s and 299 s against its 6-minute line.
     - Nothing.
   * - DR-82. signoff runs a fault's Monte Carlo one sample at a time; one CI took 48.7 minutes.
     - The clean-clone CI of commit 3063511 took 48 min 43 s, over the 45-minute line: signoff's faults 1,340 s,
       of which mb2_weak's offset row ran its 520 samples one after another from 17:24 to 17:46 (about 2.5 s a
       run, the kit's models and the 7,900-line extraction read each time, three operating points each with gmin
       stepping); the spec check runs the same 520 runs in parallel in 354 s. ngspice options on the offset bench
       (noopiter, gminsteps=0, reltol=1e-4) moved a run between 2.3 and 3.5 s, not enough to matter.
     - medium (the CI line)
     - None yet: the serial fault run is signoff's; the project's share is pytest's long pole (the second sizing,
       731 s) and the steps added by this issue (make model-check, make window), which the fourth review's
       repairs (issue 31) take up.
     - .ci/run's step times. The clean-clone CI of commit be9b5d1, with make model-check (80 s) and make window
       (48 s) added, took 43 min 43 s (faults 992 s, pytest 773 s); that of commit de5c59b took 50 min 33 s
       (faults 1,275 s, pytest 824 s): the serial fault run varies by some 5 minutes from run to run, and the CI
       stays over its 45-minute line in about half of the runs. After issue 31 (DR-83 to DR-85): the clean-clone
       CIs of commits 724fbde and 15dd9c2 took 36 min 57 s and 32 min 30 s, green (faults 940 s and 792 s, of them
       mb2_weak 936 s and 788 s; pytest 319 s and 299 s).
     - mb2_weak's serial Monte Carlo is still the faults stage's long pole (signoff's own).
   * - DR-81. The datasheet's response data above 500 MHz differ between clones.
     - The clean-clone CI of commit 3063511 regenerated the Bode and return-ratio data with differences past
       their printed step from about 500 MHz up (2e-3 dB there, 0.26 dB and 0.6 deg at 10 GHz), while two runs in
       the repository agreed; every line of datasheet.md agreed. ``make datasheet-check`` failed the run.
     - low (the data far above the crossover; a CI failure, not a wrong figure)
     - The plotted responses stop at 1 GHz and are printed to 0.01 dB and 0.1 deg; the CI clone's run then agreed
       with the committed datasheet within its printed rounding.
     - ``make datasheet-check`` in ``make test``.
     - Nothing.
   * - DR-80. The supply current moves over the input window; the model's first fit took it at the middle.
     - The dc bench's idd_ua is the largest current over the window's sweep; the first model drew a fixed multiple
       of the reference current, fitted at Vin = 1.9 V, and read 448.82 uA at ff_m40_5v5 against the extracted
       cell's 458.45 uA (2.1 %, past the check's 2 %).
     - low
     - kdd (the supply current over the reference's, less 1) is a quadratic in Vin, fitted to the characterisation's
       DC sweep with its supply current: 456.09 against 456.20 uA at ss_m40_5v5 in the check of 2026-12-24.
     - ``make model-check`` (idd_ua at six points).
     - Nothing.
   * - DR-79. tt's card missed its own typical corner.
     - The tt process has five corners (the four extremes and tt_27_3v3); a card of four coefficients a figure,
       fitted by least squares, left a residual at tt_27_3v3 in the offset's polynomial that put the model's
       gain_max there at 1.0154 against the extracted cell's 1.0016, and its bandwidth at the window's high end
       11 % low.
     - medium (the model's typical corner)
     - A t^2 term for a process with a corner at 27 C besides its extremes: tt's card passes through all five
       corners; ss and ff keep F_tt = 0. tt at 85 C and 4.2 V, which no fit saw, reads within every tolerance.
     - ``make model-check``; tests/test_model.py (a card from known coefficients, and a point between corners
       against the same coefficients).
     - Nothing.
   * - DR-78. A pole-zero fit of the return ratio's curve missed the margin by 5 to 8 degrees.
     - The first model, A0 (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)) fitted by least squares to the
       characterisation's return ratio, read 37 of the check's figures out of tolerance: at ss_m40_3v0 the
       crossover 67 MHz against 107 MHz and the margin 65.5 against 55.3 deg. The extracted return ratio holds a
       doublet below the crossover (its slope eases to -9 dB a decade from 3 to 30 MHz at ss_m40_3v0) and a
       right-half-plane zero above it (the phase stays near -185 deg from 200 MHz to 1 GHz while the magnitude
       falls). Richer pole-zero sets, fitted to the curve, still missed the margin by 5 deg at tt_27_3v3.
     - medium
     - The model's form is A0 (1 + s/wz1)(1 - s/wz2)/((1 + s/wp1)(1 + s/wp2)^2), and wz1, wp2 and wz2 are fitted at
       each of the window's three points to the figures the benches read there (crossover, margin, closed-loop
       bandwidth and peaking), then drawn as quadratics in Vin.
     - ``make model-check``: every figure within its tolerance at the six points in the check of 2026-12-24; the
       largest gaps at ss_m40_3v0, bandwidth 9.3 % and crossover 6.1 % at the window's middle.
     - Nothing.
   * - DR-77. The dc bench's gain reads up to 3e-3 off at ngspice's default tolerances.
     - On the extracted cell, the dc bench's central differences over +-5 mV read gain_max 1.00278 at ff_m40_5v5
       at the default reltol (1e-3) and 1.00178 at reltol 1e-4 or 1e-6. Under signoff's ngspice settings
       (``ngbehavior=hsa`` in its .spiceinit) every point of the sweep on the extraction takes dynamic gmin
       stepping (185 of 203 points at tt_27_3v3, 55 s against 3 s without it; the slow dc runs of DR-67), and
       gain_min at tt_27_3v3 reads 0.99637 against 0.99918 with it off or at reltol 1e-6 (which takes 2 min 37 s
       with it on). So the gain rows' figures in signoff's report carry an error of some 1e-3 to 3e-3 from the
       solver, below the margins of the worst corners (gain_min 0.99442 against 0.98, gain_max 1.0045 against
       1.01) but not below their last digit.
     - medium (a binding row's figure, no false pass at the present margins)
     - The model's characterisation and its check run at reltol 1e-6 and vntol 1e-9. signoff's dc bench is
       unchanged for now: reltol 1e-6 with signoff's settings makes each dc run about three times slower, which the
       CI bound does not hold without another change.
     - ``make model-check`` (both sides at reltol 1e-6); the figures above are from ngspice runs of the dc bench's
       deck on the extracted cell outside any check (2026-12-24), with and without signoff's settings.
     - The dc bench at a tighter tolerance within the CI bound (or the gain rows read with a step that the
       default tolerance resolves).
   * - R3-4. The Verilog-A check held the model only where its parameters came from (design review R3-4).
     - tt_27_3v3, ss_125_3v0 and ff_m40_5v5 are among the corners the parameters are fitted on, so a model that
       returns each corner's figures passes there by construction; the window's low edge binds at ss_m40_3v0 and
       the least margin is at ss_m40_5v5, neither checked.
     - high
     - The parameters are functions of temperature and supply within a process corner (F_0 + F_t t + F_v v +
       F_tv t v, with F_tt t^2 for tt); the check adds ss_m40_3v0 and ss_m40_5v5, and tt at 85 C and 4.2 V, no
       corner of the specification, which no fit saw.
     - ``make model-check`` in ``make test``: every figure within its tolerance at tt_85_4v2 in the check of
       2026-12-24 (the largest gaps: margin 2.56 deg and crossover 9.0 % at the window's low end, offset at the
       low end 0.074 mV, gain_max 3.7e-4).
     - Nothing.
   * - DR-76. The window bench's gain scatters between two extractions of one GDS.
     - Two ``make window`` runs on the same GDS read the incremental gain at ff_125_3v0 up to 5.9e-4 apart at two
       points (2.32 V: 0.99785 against 0.99844), where the dc sweep on the extracted netlist takes gmin stepping;
       at ss_m40_3v0 they agreed within 1e-7. A datasheet whose window data were printed to 1e-5 failed its own
       check against a second run of the same design. The spec table and the Bode, return-ratio and offset data
       of two sign-off runs (one with --only spec, one whole, each with its own extraction) agreed within their
       printed rounding.
     - low
     - The window's gain is printed to 1e-3 in the datasheet's data; the comparison allows one step of the last
       printed digit. The scatter itself comes from the extracted dc sweep's convergence (DR-67), not from the
       datasheet.
     - ``make datasheet-check`` after a fresh ``make window``, and in every ``make test``.
     - The dc sweep's gmin stepping on the extraction (DR-67).
   * - DR-75. ``wicket-sizer tables --plot`` ran all 30 ngspice builds again to draw its curves.
     - The tables command built every table it was given and plotted each after its build, so drawing the gm/ID,
       gm/gds and fT curves of tables already built cost the whole table build again (30 runs).
     - low
     - With --plot, a table already built on the grid (it loads, and its VGS, L, VDS and VSB axes and finger width
       are the grid's) is drawn as it is; only a missing table or one of another grid is built.
     - tests/test_tables.py (a grid of two tables, one built on it and one of other axes, with the build replaced
       by a stand-in that records what it builds; a finger width 0.1 um off).
     - Nothing.
   * - DR-74. signoff's figure for a stretch row is no worst.
     - In the run of commit 148e897, signoff's figure for psrr is 76.73 dB at tt_m40_3v0 while the row's 13
       values run from 65.623 to 77.129 dB, and output_noise's is 103.77 uV at tt_m40_3v0 within 98.143 to
       182.68 uV. signoff calls it a measurement, not a worst, so nothing is wrong in the tool; a datasheet that
       printed it as a row's worst figure would be.
     - low (stretch rows gate nothing)
     - The datasheet prints each stretch row's least and greatest value with their corners, from the run's
       spec/values.csv, and the typical corner's value.
     - tests/test_datasheet.py (the stretch table of the made-up run); docs/datasheet.md.
     - Nothing.
   * - DR-73. Two extractions of one GDS are not the same netlist text.
     - The window runs of ``make window`` and the signoff run extract the same GDS, yet their cells.spice differ
       from line 4 on (piece names such as OUT__label3xt5 against OUT__label3xt30, and resistor values exchanged
       between pieces of one net), and Magic's flat.spice differs too; only the device and element counts agree
       (7,899 lines of elements in both). A datasheet that held its window runs to the signoff run by comparing
       the extracted netlists refused every pair.
     - low
     - The datasheet holds each run to the GDS instead: report.json's inputs record the GDS's SHA-256, which must
       be the built GDS's, and each window run's log must be newer than that GDS.
     - tests/test_datasheet.py (a report of another GDS, a report without inputs, a window log older than the GDS).
     - Nothing.
   * - DR-72. ``make window`` kept only its last corner's run.
     - The target called ``signoff sim ... window --corner C`` once a corner; each call empties
       build/signoff/follower.sim.window first, so ss_m40_3v0's run was gone when ff_125_3v0's ended. Its printed
       edges were right; the datasheet, which reads both runs' gain curves, found only one.
     - low
     - One call with both corners (``--corner ss_m40_3v0,ff_125_3v0``), which also runs them at once (57 s for both).
     - ``make window`` and ``make datasheet-check`` in ``make test``.
     - Nothing.
   * - DR-71. The LEF abstract was shorter than the GDS.
     - ``lef write`` in the Magic session that draws the cell gave SIZE 63.99 BY 66.855 with its origin at
       (-2.54, -0.41) um; the GDS's bounding box is (-2.54, -0.625) to (61.45, 66.445), 63.99 x 67.07 um: Magic
       grows the thick-oxide marker (HVI, 75/20) only on GDS output, 0.215 um past the p-tap ring's diffusion.
       signoff's lef check passed the short abstract ("size: 63.99 by 66.855 um"), since a block's abstract is
       judged against Magic's view of the layout. A placer abutting the next block at the abstract's edge puts
       the two blocks' markers and implants over each other.
     - medium
     - ``wicket-sizer lef`` reads the GDS's bounding box with klayout.db and writes the Tcl with which Magic reads
       the GDS back, sets that box as the cell's FIXED_BBOX and writes the LEF (pins on their labelled shapes,
       all else obstruction): SIZE 63.99 BY 67.07, origin (-2.54, -0.625).
     - tests/test_lef.py (the built LEF's outline against the GDS's box; a box one grid step inside and outside
       on each side, in both orders); signoff's lef and rebuilt checks.
     - Nothing.
   * - DR-70. CI built the device tables one at a time.
     - .ci/run exports OMP_NUM_THREADS=1 and then ran ``make -j"$(nproc)" tables``; nproc answers
       OMP_NUM_THREADS where it is set, so make ran with -j1: the clean-clone CI of commit 35832bf printed the 30
       tables one after the other, 451 s, where ``make -j8 tables`` in the repository took 158 s.
     - medium (about 5 minutes of the CI bound)
     - nproc is asked without OMP_NUM_THREADS (``env -u OMP_NUM_THREADS nproc``).
     - .ci/run's step time for the tables.
     - Nothing.
   * - DR-69. A recorded proof refusal stood for a netlist it was not proven on.
     - ``make size`` after the nfet dummies' outer side moved to v3 took the committed point's recorded refusal
       of CC 20 um, RZ 3.5 um ("refused as recorded (3 misses)") from the old drawing: a record matched on the
       candidate and the wiring's total alone, so a change of the cell's netlist kept old verdicts.
     - medium
     - Each recorded refusal carries ``netlist_sha256`` (the first 16 hex digits of the SHA-256 of the proof's
       netlist, ``proof_digest``) and stands only where the candidate's proof netlist has the same digest.
     - tests/test_sizing.py (the same point, another wiring, the old dummy nets).
     - Nothing.
   * - DR-68. Two tests' premises moved with the new point.
     - CI of commit 0177f5c: tests/test_loop.py's probe against the closed loop's peaking at ss_m40_5v5 read
       45.03 deg from the peaking where the probe read 51.29 deg (6.26 deg apart, tolerance 6 deg); tests/
       test_sizing.py's one-miss refusal case found the committed choice's stage-2 bandwidth 58.92 MHz, under the
       59 MHz target, so the message named two misses. The dc bench's supply-current stand-in assumed the 20 uA
       IBIAS of the old point.
     - low
     - Both cases stay in as listed misses (xfail, strict); a second refusal case at bw_min_mhz 58 keeps the
       one-miss message covered; the stand-in's current follows the design point's IBIAS.
     - tests/test_loop.py, tests/test_sizing.py, tests/test_benches.py.
     - A second figure for the margin that holds where the loop is not second order. (At the point of DR-67's fix,
       RZ 3.27 um, the one-miss refusal case at 59 MHz passes again and is no listed miss.)
