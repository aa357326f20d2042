# Prediction cases of the CG-CS active inductor (cgcs_inductor; `make gyrator`, wicket_sizer/table/gyrator.py).
# Self-made. How they were chosen: f_R spread from 1 MHz to the devices' own limit at about a decade apart, Q_R
# from 0.6 to 2.5, in three families by the gm ratio (design review DR-4): gm1/gm2 near 1 (eq_, I1/I2 of 1 to 1.5
# at equal gm/ID), at 2.5 or more (hi_, M1 at gm/ID 14 to 15 against M2 at 5) and at 0.4 or less (lo_, M1 at 4 to
# 5 against M2 at 14 to 15). Where gm1/gm2 and the devices' f_T ratio alone would put Q_R out of range, the sizing
# adds CX at X or CP at the port (R2-5): each case's Q_R was picked in range, not its capacitances. The bias
# currents rise with f_R so that the capacitors stay between 2 um and 200 um a side; where 1 uA would draw a
# transistor under the kit's 0.42 um, that transistor is 4 um long (hi_1m, lo_2m). eq_limit sits at the devices'
# own f_R: its node X holds the transistors' capacitance alone (no CX). eq_leq is sized to an L_eq, not a current.
# gm1_per_gm2 is each case's hand figure, (gm/ID1 x I1) / (gm/ID2 x I2); the case file's reader refuses one that
# its own inputs do not give within 1 %, and the check judges Q_R on the cases whose sized gm1/gm2 is 2.5 or more or
# 0.4 or less.
# Each case is sized and simulated at tt_27_3v3; about a third also at ss_125_3v0 and ff_m40_5v5. The cases were
# settled once the sizing drew every one of them; the figures they give were not tuned on (the closing note of
# the issue names the first run's misses).

cell = "cgcs_inductor"

[[case]]
name = "eq_1m"
corners = ["tt_27_3v3", "ss_125_3v0"]
f_r_mhz = 1.0
q_r = 1.0
i2_ua = 1.0
l1_um = 1.0
gm_id1 = 12.0
l2_um = 1.0
gm_id2 = 12.0
gm1_per_gm2 = 1

[[case]]
name = "eq_5m"
corners = ["tt_27_3v3"]
f_r_mhz = 5.0
q_r = 2.0
i2_ua = 2.0
i1_per_i2 = 1.5
l1_um = 1.0
gm_id1 = 12.0
l2_um = 1.0
gm_id2 = 12.0
gm1_per_gm2 = 1.5

[[case]]
name = "eq_30m"
corners = ["tt_27_3v3", "ff_m40_5v5"]
f_r_mhz = 30.0
q_r = 0.8
i2_ua = 10.0
l1_um = 1.0
gm_id1 = 10.0
l2_um = 1.0
gm_id2 = 10.0
gm1_per_gm2 = 1

[[case]]
name = "eq_150m"
corners = ["tt_27_3v3"]
f_r_mhz = 150.0
q_r = 1.2
i2_ua = 40.0
i1_per_i2 = 1.2
l1_um = 0.5
gm_id1 = 10.0
l2_um = 0.5
gm_id2 = 10.0
gm1_per_gm2 = 1.2

[[case]]
name = "eq_400m"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 400.0
q_r = 1.0
i2_ua = 80.0
l1_um = 0.5
gm_id1 = 8.0
l2_um = 0.5
gm_id2 = 8.0
gm1_per_gm2 = 1

[[case]]
name = "eq_limit"
corners = ["tt_27_3v3"]
f_r_mhz = 1100.0
q_r = 1.0
i2_ua = 80.0
l1_um = 0.5
gm_id1 = 8.0
l2_um = 0.5
gm_id2 = 8.0
gm1_per_gm2 = 1

[[case]]
name = "eq_leq"
corners = ["tt_27_3v3"]
f_r_mhz = 10.0
q_r = 1.2
l_eq_uh = 50.0
l1_um = 1.0
gm_id1 = 12.0
l2_um = 1.0
gm_id2 = 12.0
gm1_per_gm2 = 1

[[case]]
name = "hi_1m"
corners = ["tt_27_3v3"]
f_r_mhz = 1.0
q_r = 0.6
i2_ua = 1.0
l1_um = 1.0
gm_id1 = 15.0
l2_um = 4.0
gm_id2 = 5.0
gm1_per_gm2 = 3

[[case]]
name = "hi_10m"
corners = ["tt_27_3v3", "ss_125_3v0"]
f_r_mhz = 10.0
q_r = 1.5
i2_ua = 5.0
l1_um = 1.0
gm_id1 = 15.0
l2_um = 1.0
gm_id2 = 5.0
gm1_per_gm2 = 3

[[case]]
name = "hi_50m"
corners = ["tt_27_3v3", "ff_m40_5v5"]
f_r_mhz = 50.0
q_r = 2.5
i2_ua = 10.0
i1_per_i2 = 1.2
l1_um = 1.0
gm_id1 = 14.0
l2_um = 1.0
gm_id2 = 5.0
gm1_per_gm2 = 3.36

[[case]]
name = "hi_200m"
corners = ["tt_27_3v3"]
f_r_mhz = 200.0
q_r = 1.0
i2_ua = 40.0
l1_um = 0.5
gm_id1 = 15.0
l2_um = 0.5
gm_id2 = 5.0
gm1_per_gm2 = 3

[[case]]
name = "hi_500m"
corners = ["tt_27_3v3", "ss_125_3v0"]
f_r_mhz = 500.0
q_r = 1.6
i2_ua = 60.0
l1_um = 0.5
gm_id1 = 15.0
l2_um = 0.5
gm_id2 = 5.0
gm1_per_gm2 = 3

[[case]]
name = "lo_2m"
corners = ["tt_27_3v3"]
f_r_mhz = 2.0
q_r = 2.5
i2_ua = 2.0
l1_um = 4.0
gm_id1 = 5.0
l2_um = 1.0
gm_id2 = 15.0
gm1_per_gm2 = 0.333

[[case]]
name = "lo_20m"
corners = ["tt_27_3v3", "ff_m40_5v5"]
f_r_mhz = 20.0
q_r = 0.6
i2_ua = 10.0
l1_um = 1.0
gm_id1 = 5.0
l2_um = 1.0
gm_id2 = 15.0
gm1_per_gm2 = 0.333

[[case]]
name = "lo_80m"
corners = ["tt_27_3v3", "ss_125_3v0"]
f_r_mhz = 80.0
q_r = 1.5
i2_ua = 20.0
i1_per_i2 = 1.2
l1_um = 1.0
gm_id1 = 4.0
l2_um = 1.0
gm_id2 = 14.0
gm1_per_gm2 = 0.343

[[case]]
name = "lo_250m"
corners = ["tt_27_3v3"]
f_r_mhz = 250.0
q_r = 1.0
i2_ua = 40.0
l1_um = 0.5
gm_id1 = 5.0
l2_um = 0.5
gm_id2 = 15.0
gm1_per_gm2 = 0.333

[[case]]
name = "lo_500m"
corners = ["tt_27_3v3", "ff_m40_5v5"]
f_r_mhz = 500.0
q_r = 0.7
i2_ua = 60.0
l1_um = 0.5
gm_id1 = 5.0
l2_um = 0.5
gm_id2 = 15.0
gm1_per_gm2 = 0.333
