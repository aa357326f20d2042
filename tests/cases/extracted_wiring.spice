* A made-up extracted netlist of wicket_follower for tests/test_wiring.py: the nets' pieces as Magic names them
* (NET__...), capacitors in the units an extraction writes, and one net joined to itself; resistors on OUT with two
* routes to one piece (300 ohm direct, 12.5 + 100 ohm round), on v3 in series (50 + 25 ohm), and one on VDD.
.subckt wicket_follower IN SNS OUT IBIAS VDD VSS
X0 OUT__label3xt31 IBIAS__label2xt25 VDD__label4xt47 VDD__label4xt27 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
R0 OUT__label3xt31 OUT 12.5
C0 OUT__label3xt31 VDD__label4xt47 10f
C1 OUT VSS__label5xt2 0.02p
C2 v3__a_1020_120t3 OUT__label3xt0 3.5f
C3 OUT v3 1.5e-15
C4 VDD VSS 100f
C5 v3__a_1 v3__a_2 7f
C6 ncc__a_3928_2359t0 OUT 26.4f
R2 OUT OUT__a 300
R1 OUT__label3xt31 OUT__a 100
R3 v3 v3__a_1 50
R4 v3__a_1 v3__a_2 25
R5 VDD VDD__label4xt47 1
.ends
