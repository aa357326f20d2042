# A study input for tests, not the specification input: designs/follower.toml with the sizing lists narrowed to the
# committed point's choice (pfets 3 um, pair gm/ID 16.5, sinks 2 um at gm/ID 2.5, I1 = I2 = 20 uA, I3 = 360 uA,
# CC 20 um, RZ 3.5 um), RS1 and RS2 drawn at a 50 mV drop, and the bandwidth, margin and supply targets loosened
# (1 MHz, 1 deg, 600 uA) so that the engine draws the point whatever degeneration costs. tests/cases/
# follower_rs_study.design.json is `wicket-sizer size --spec tests/cases/follower_rs_study.toml --no-proof` of it.
# The specification input of the follower (wicket_follower), written directly; nothing generates it.
# The sizing checks its design point against this file and never writes it; the benches read the input
# window from here (design review DR-2), so no fault and no sizing change moves its own test.

cell = "wicket_follower"
ports = ["IN", "SNS", "OUT", "IBIAS", "VDD", "VSS"]

[load]
cl_f = 1e-12          # the specification's cl corner parameter; the benches use {cl}

[window]
# One fixed input window, the same at every corner and supply: [vin_lo, vin_lo + 1.0 V].
vin_lo_v = 1.4
vin_hi_v = 2.4
points = 21           # incremental gain is judged at 21 points over the window

[targets]
# The project's design targets, each with its margin over the specification's limit (signoff/follower.limits.toml).
# The sizing engine (`wicket-sizer size`) picks the lowest supply current that meets all of them at every corner.
bw_min_mhz = 1.0
                        # model with the wiring allowance of [sizing] wiring, scaled to the point) and proven (ngspice
                        # on the schematic with the allowance's capacitors). The limit is 50 MHz; 59 MHz is that over
                        # a 15 % prediction error (design review R2-1)
pm_min_deg = 1.0
                        # ratio at SNS) and proven (the loop bench); the limit is 45 deg, and the model read the
                        # extracted probe 0.4 to 3.4 deg high
window_margin_v = 0.05  # the incremental gain stays in the gain rows' bars this far outside both window ends
idd_max_ua = 600.0
                        # extraction
offset_max_mv = 10.0    # predicted |systematic| + 3 sigma of Vout - Vin (Pelgrom with the kit's mismatch coefficients),
                        # every corner and window point; the limit is 20 mV on a 40-sample Monte Carlo's |mean| +
                        # 3 sigma, whose sigma alone scatters by about 11 % (1/sqrt(2 x 39)) from sample set to set

[sizing]
# The engine's choices: the sizes it may draw. Lengths are lengths of the device tables' grid.
ibias_ua = 20.0              # the external reference current into IBIAS
finger_w_um = 10.0           # the widest finger drawn, the device tables' finger
sizing_corner = "tt_27_3v3"  # the corner where each gm/ID is read as a current density
# crossings = "signoff/crossings.toml" would have the engine hold every target at the crossings too (ss with
# res/cap low, ff with high, sf, fs; `make crossings`). Left out: holding them drew 437 uA and left 42.7 MHz after
# extraction at ss_125_3v0, under the bandwidth row's 50 MHz (design review DR-25).
density_vds_v = 1.0          # the VDS at which it is read (VSB = 0)
rs2_drop_mv = [50.0]         # the drop across RS2 and RS1 (Eq. 2.77), in mV; 0 draws neither
wiring = "designs/wicket_follower.wiring.toml"  # the drawn cell's capacitances (`make wiring`, from an extraction)
l_pfet_um = [3.0]
                             # keeps MB3 within 36 fingers at 320 uA (a wider block extracts into a dense VDD mesh, DR-29)
l_pair_um = [1.0]            # M1/M2: short, for gm2 and a small Cgs at low overdrive
l_sink_um = [2.0]
gm_id_pfet = [5.0]           # 1/V; strong inversion keeps the mirrors small; MB3's VSD at the window's top at 3.0 V binds it
gm_id_pair = [16.5]
gm_id_sink = [2.5]
i1_ua = [20.0]
i3_ua = [360.0]
cc_side_um = [20.0]
rz_l_um = [3.5]
