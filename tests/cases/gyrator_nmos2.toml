# Prediction cases of the all-NMOS-II active inductor (nmos2_inductor; `make gyrator`, wicket_sizer/table/nmos2_inductor.py).
# Self-made. How they were chosen: f_R from 1 MHz to 700 MHz, about a decade apart where the devices allow; Q_R from
# 1 to 25 (the dissertation's example is 23.3; the bandpass of the next release needs 5 and more); in four device
# sets by speed: long (lo_, the pair at L 1 um and gm/ID 13, the sinks at L 2 um and gm/ID 5, the pfets at L 3 um),
# mid (mid_20m_q25: the sinks at L 1 um and gm/ID 10), short (the pair at L 0.5 um and gm/ID 10, the sinks at L 1 um
# and gm/ID 8, the pfets at L 2 um) and shortest (hi_200m and up: every device at L 0.5 um or 1 um, gm/ID 8, I1
# 50 uA). Each target's f_R and Q_R were picked inside the range the sizing's split scan reported for its device set
# at tt_27_3v3 (the refusal text's range), not its capacitances; limit_700m and near_pole_60m sit past it on purpose,
# near the local loop's pole pair (Eq. 2.91), and stay in with their refusals listed. RS2 is drawn in lo_1m_q2_rs,
# mid_30m_q8_rs, rs_5m_q15 and fig_2_49 (its drop across RS2 and, by Eq. 2.77, RS1). leq_5m is sized to an L_eq, not
# a current; split_v3 takes the smaller C_1 of the two splits. fig_2_49 redraws Fig. 2-49's example: C_1 = C_3 = 2 pF
# (each node's whole capacitance, the MIM drawn for the rest), RS2 40 kohm (400 mV at I3 = 10 uA), gm2 and gm3 near
# the example's 65 and 52 uS (I1 5 uA at gm/ID 13; I3 10 uA at gm/ID 5); on these devices the model and ngspice
# find it unstable (design review R3-1), which stays its result. Each case runs at tt_27_3v3; six of the eighteen
# also at ss_125_3v0 and ff_m40_5v5. V_CM is 1.9 V. The cases were settled once the sizing drew them; the figures
# they give were not tuned on.
# The six flt_ cases (added by issue 32, at the end of the file) sit where the filters' cores will: f_R 3 to 20 MHz
# and I1 2 to 20 uA rising together, Q_R 0.7 to 3, each at tt_27_3v3, ss_125_3v0 and ff_m40_5v5. Their targets were
# placed inside the range the sizing's split scan reports at all three corners (the long devices reach Q_R down to
# about 1.7 at these currents, so Q_R 0.7 is taken with the short set); they were written before any of them was
# simulated.
cell = "nmos2_inductor"

[[case]]
name = "lo_1m_q10"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 1.0
q_r = 10.0
i1_ua = 2.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "lo_2m_q25"
corners = ["tt_27_3v3"]
f_r_mhz = 2.0
q_r = 25.0
i1_ua = 5.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "lo_5m_q3"
corners = ["tt_27_3v3"]
f_r_mhz = 5.0
q_r = 3.0
i1_ua = 2.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "lo_2m_q2_rs"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 2.0
q_r = 2.0
i1_ua = 2.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0
rs2_drop_mv = 100.0

[[case]]
name = "mid_10m_q5"
corners = ["tt_27_3v3", "ff_m40_5v5"]
f_r_mhz = 10.0
q_r = 5.0
i1_ua = 10.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "split_v3"
corners = ["tt_27_3v3"]
f_r_mhz = 10.0
q_r = 5.0
i1_ua = 10.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0
split = "v3"

[[case]]
name = "mid_20m_q25"
corners = ["tt_27_3v3"]
f_r_mhz = 20.0
q_r = 25.0
i1_ua = 2.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 1.0
gm_id_sink = 10.0

[[case]]
name = "mid_20m_q1"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 20.0
q_r = 1.0
i1_ua = 20.0
l_pair_um = 0.5
gm_id_pair = 10.0
l_sink_um = 1.0
gm_id_sink = 8.0
l_pfet_um = 2.0

[[case]]
name = "mid_30m_q8_rs"
corners = ["tt_27_3v3"]
f_r_mhz = 30.0
q_r = 8.0
i1_ua = 20.0
l_pair_um = 0.5
gm_id_pair = 10.0
l_sink_um = 1.0
gm_id_sink = 8.0
l_pfet_um = 2.0
rs2_drop_mv = 100.0

[[case]]
name = "hi_50m_q5"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 50.0
q_r = 5.0
i1_ua = 20.0
l_pair_um = 0.5
gm_id_pair = 10.0
l_sink_um = 1.0
gm_id_sink = 8.0
l_pfet_um = 2.0

[[case]]
name = "hi_100m_q8"
corners = ["tt_27_3v3"]
f_r_mhz = 100.0
q_r = 8.0
i1_ua = 20.0
l_pair_um = 0.5
gm_id_pair = 10.0
l_sink_um = 1.0
gm_id_sink = 8.0
l_pfet_um = 2.0

[[case]]
name = "hi_200m_q5"
corners = ["tt_27_3v3", "ff_m40_5v5"]
f_r_mhz = 200.0
q_r = 5.0
i1_ua = 50.0
l_pair_um = 0.5
gm_id_pair = 8.0
l_sink_um = 0.5
gm_id_sink = 8.0
l_pfet_um = 1.0

[[case]]
name = "hi_400m_q3"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 400.0
q_r = 3.0
i1_ua = 50.0
l_pair_um = 0.5
gm_id_pair = 8.0
l_sink_um = 0.5
gm_id_sink = 8.0
l_pfet_um = 1.0

[[case]]
name = "limit_700m"
corners = ["tt_27_3v3"]
f_r_mhz = 700.0
q_r = 3.0
i1_ua = 50.0
l_pair_um = 0.5
gm_id_pair = 8.0
l_sink_um = 0.5
gm_id_sink = 8.0
l_pfet_um = 1.0

[[case]]
name = "near_pole_60m"
corners = ["tt_27_3v3"]
f_r_mhz = 60.0
q_r = 4.0
i1_ua = 5.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "leq_5m"
corners = ["tt_27_3v3"]
f_r_mhz = 5.0
q_r = 10.0
l_eq_uh = 100.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "rs_5m_q15"
corners = ["tt_27_3v3"]
f_r_mhz = 5.0
q_r = 15.0
i1_ua = 5.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0
rs2_drop_mv = 200.0

[[case]]
name = "fig_2_49"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
c1_pf = 2.0
c3_pf = 2.0
i1_ua = 5.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0
rs2_drop_mv = 400.0

# Added after the first run of the eighteen above (the closing note of the issue gives that run's acceptance), to fill
# what the first set held once or not at all: a second L_eq target, RS2 at 100 MHz and up, Q_R near 1 and near 20 at
# the short devices, and 1 MHz at the mid set. Written before their own results were seen.

[[case]]
name = "leq_50m"
corners = ["tt_27_3v3"]
f_r_mhz = 50.0
q_r = 4.0
l_eq_uh = 5.0
l_pair_um = 0.5
gm_id_pair = 10.0
l_sink_um = 1.0
gm_id_sink = 8.0
l_pfet_um = 2.0

[[case]]
name = "hi_150m_q4_rs"
corners = ["tt_27_3v3"]
f_r_mhz = 150.0
q_r = 4.0
i1_ua = 50.0
l_pair_um = 0.5
gm_id_pair = 8.0
l_sink_um = 0.5
gm_id_sink = 8.0
l_pfet_um = 1.0
rs2_drop_mv = 100.0

[[case]]
name = "hi_100m_q1"
corners = ["tt_27_3v3"]
f_r_mhz = 100.0
q_r = 1.5
i1_ua = 50.0
l_pair_um = 0.5
gm_id_pair = 8.0
l_sink_um = 0.5
gm_id_sink = 8.0
l_pfet_um = 1.0

[[case]]
name = "mid_50m_q18"
corners = ["tt_27_3v3"]
f_r_mhz = 50.0
q_r = 18.0
i1_ua = 20.0
l_pair_um = 0.5
gm_id_pair = 10.0
l_sink_um = 1.0
gm_id_sink = 8.0
l_pfet_um = 2.0

[[case]]
name = "mid_1m_q10"
corners = ["tt_27_3v3"]
f_r_mhz = 1.0
q_r = 10.0
i1_ua = 2.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 1.0
gm_id_sink = 10.0

[[case]]
name = "flt_3m_q2"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 3.0
q_r = 2.0
i1_ua = 2.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "flt_5m_q1p5"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 5.0
q_r = 1.5
i1_ua = 4.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "flt_8m_q3"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 8.0
q_r = 3.0
i1_ua = 8.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 2.0
gm_id_sink = 5.0

[[case]]
name = "flt_14m_q2"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 14.0
q_r = 2.0
i1_ua = 14.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 1.0
gm_id_sink = 10.0

[[case]]
name = "flt_20m_q3"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 20.0
q_r = 3.0
i1_ua = 20.0
l_pair_um = 1.0
gm_id_pair = 13.0
l_sink_um = 1.0
gm_id_sink = 10.0

[[case]]
name = "flt_20m_q0p7"
corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_5v5"]
f_r_mhz = 20.0
q_r = 0.7
i1_ua = 20.0
l_pair_um = 0.5
gm_id_pair = 10.0
l_sink_um = 1.0
gm_id_sink = 8.0
l_pfet_um = 2.0
