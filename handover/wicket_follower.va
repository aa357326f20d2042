// wicket_follower_va: behavioural model of wicket_follower, the all-NMOS-II precision follower on SKY130 5 V
// devices, for system simulation in ngspice (compiled by OpenVAF, loaded with pre_osdi). Written directly; its
// parameters come from handover/wicket_follower_params.spice, which `make model` generates from the project's
// characterisation of the extracted cell (wicket_sizer/handover/model.py). `make model-check` holds it to the
// extracted netlist on the same benches.
//
// It models the amplifier, not the closed loop: a bench that ties SNS to OUT closes the loop as on the
// transistors, and the loop bench can break it at SNS.
//   - Open loop: V(OUT) follows A0 (1 + s/wz1)(1 - s/wz2) / ((1 + s/wp1)(1 + s/wp2)^2) times the input difference
//     V(IN) - V(SNS) plus the input-referred offset vos(V(IN)) (a polynomial of degree 5 about vmid, held at
//     its value at vmid +- vfit beyond), built from internal nodes (no Laplace filter). wz1 (left half-plane),
//     wp2 and wz2 (right half-plane) move with the input: each is quadratic in x = V(IN) - vmid (held within
//     +- vfit), F = F_m + F_x x + F_xx x^2;
//     the output passes a soft clamp at vlo and vhi, so that the gain leaves its bars beyond the input window's
//     edges; rout is the output's series resistance.
//   - Input capacitances cin (IN to VSS) and csns (SNS to VSS).
//   - IBIAS: MB0's diode from VDD, a voltage vsg behind a resistance rb; the supply current drawn from VDD is
//     that current times (1 + kdd), every current of the cell being a multiple of it; kdd is quadratic in x.
// Each figure F is a function of temperature and supply within a process corner:
//   F = F_0 + F_t t + F_v v + F_tv t v + F_tt t^2, with t = (T - 27 C) / 100 C and v = (V(VDD, VSS) - 3.3 V) / 1 V
//   (F_tt only where the process has a corner at 27 C besides its four extremes: tt).
// Gains are in dB and frequencies in log10 of Hz before that sum. The polynomial degree of the offset is 7.

`include "disciplines.vams"
`include "constants.vams"

module wicket_follower_va(IN, SNS, OUT, IBIAS, VDD, VSS);
    inout IN, SNS, OUT, IBIAS, VDD, VSS;
    electrical IN, SNS, OUT, IBIAS, VDD, VSS;
    electrical n1, n2, n3;

    // open-loop gain at DC, dB
    parameter real a0db_0 = 50.0, a0db_t = 0.0, a0db_v = 0.0, a0db_tv = 0.0, a0db_tt = 0.0;
    parameter real lp1_0 = 5.0, lp1_t = 0.0, lp1_v = 0.0, lp1_tv = 0.0, lp1_tt = 0.0;        // log10 of pole 1, Hz
    // log10 of the LHP zero, Hz
    parameter real lz1_0 = 7.5, lz1_t = 0.0, lz1_v = 0.0, lz1_tv = 0.0, lz1_tt = 0.0;
    parameter real lz1x_0 = 0.0, lz1x_t = 0.0, lz1x_v = 0.0, lz1x_tv = 0.0, lz1x_tt = 0.0;    // its slope in x, 1/V
    // its curvature in x, 1/V^2
    parameter real lz1xx_0 = 0.0, lz1xx_t = 0.0, lz1xx_v = 0.0, lz1xx_tv = 0.0, lz1xx_tt = 0.0;
    // log10 of the double pole, Hz
    parameter real lp2_0 = 8.0, lp2_t = 0.0, lp2_v = 0.0, lp2_tv = 0.0, lp2_tt = 0.0;
    parameter real lp2x_0 = 0.0, lp2x_t = 0.0, lp2x_v = 0.0, lp2x_tv = 0.0, lp2x_tt = 0.0;
    parameter real lp2xx_0 = 0.0, lp2xx_t = 0.0, lp2xx_v = 0.0, lp2xx_tv = 0.0, lp2xx_tt = 0.0;
    // log10 of the RHP zero, Hz
    parameter real lz2_0 = 9.0, lz2_t = 0.0, lz2_v = 0.0, lz2_tv = 0.0, lz2_tt = 0.0;
    parameter real lz2x_0 = 0.0, lz2x_t = 0.0, lz2x_v = 0.0, lz2x_tv = 0.0, lz2x_tt = 0.0;
    parameter real lz2xx_0 = 0.0, lz2xx_t = 0.0, lz2xx_v = 0.0, lz2xx_tv = 0.0, lz2xx_tt = 0.0;
    parameter real vos0_0 = 0.0, vos0_t = 0.0, vos0_v = 0.0, vos0_tv = 0.0, vos0_tt = 0.0;    // input offset at vmid, V
    parameter real vos1_0 = 0.0, vos1_t = 0.0, vos1_v = 0.0, vos1_tv = 0.0, vos1_tt = 0.0;    // its slope, V/V
    parameter real vos2_0 = 0.0, vos2_t = 0.0, vos2_v = 0.0, vos2_tv = 0.0, vos2_tt = 0.0;    // its curvature, 1/V
    parameter real vos3_0 = 0.0, vos3_t = 0.0, vos3_v = 0.0, vos3_tv = 0.0, vos3_tt = 0.0;    // its cubic term, 1/V^2
    // its 4th-order term, 1/V^3
    parameter real vos4_0 = 0.0, vos4_t = 0.0, vos4_v = 0.0, vos4_tv = 0.0, vos4_tt = 0.0;
    // its 5th-order term, 1/V^4
    parameter real vos5_0 = 0.0, vos5_t = 0.0, vos5_v = 0.0, vos5_tv = 0.0, vos5_tt = 0.0;
    // its 6th-order term, 1/V^5
    parameter real vos6_0 = 0.0, vos6_t = 0.0, vos6_v = 0.0, vos6_tv = 0.0, vos6_tt = 0.0;
    // its 7th-order term, 1/V^6
    parameter real vos7_0 = 0.0, vos7_t = 0.0, vos7_v = 0.0, vos7_tv = 0.0, vos7_tt = 0.0;
    parameter real vlo_0 = 1.2, vlo_t = 0.0, vlo_v = 0.0, vlo_tv = 0.0, vlo_tt = 0.0;        // clamp's low knee, V
    parameter real vhi_0 = 2.6, vhi_t = 0.0, vhi_v = 0.0, vhi_tv = 0.0, vhi_tt = 0.0;        // clamp's high knee, V
    parameter real cin_0 = 1e-13, cin_t = 0.0, cin_v = 0.0, cin_tv = 0.0, cin_tt = 0.0;      // IN to VSS, F
    parameter real csns_0 = 1e-13, csns_t = 0.0, csns_v = 0.0, csns_tv = 0.0, csns_tt = 0.0;  // SNS to VSS, F
    // VDD - V(IBIAS) at no current, V
    parameter real vsg_0 = 1.5, vsg_t = 0.0, vsg_v = 0.0, vsg_tv = 0.0, vsg_tt = 0.0;
    // IBIAS's slope resistance, ohm
    parameter real rb_0 = 1e4, rb_t = 0.0, rb_v = 0.0, rb_tv = 0.0, rb_tt = 0.0;
    parameter real kdd_0 = 14.0, kdd_t = 0.0, kdd_v = 0.0, kdd_tv = 0.0, kdd_tt = 0.0;
    parameter real kddx_0 = 0.0, kddx_t = 0.0, kddx_v = 0.0, kddx_tv = 0.0, kddx_tt = 0.0;    // its slope in x, 1/V
    // its curvature       // the rest of I(VDD) over I(IBIAS)
    parameter real kddxx_0 = 0.0, kddxx_t = 0.0, kddxx_v = 0.0, kddxx_tv = 0.0, kddxx_tt = 0.0;
    parameter real vmid = 1.9;      // the input window's middle, V: the offset's expansion point
    parameter real vfit = 0.55;     // the offset's polynomial holds within vmid +- vfit, and is held at its ends beyond
    parameter real hclamp = 0.01;   // the clamp's knee width, V
    parameter real rout = 10.0;     // output series resistance, ohm

    real t, v, a0, wp1, wp2, wz1, wz2, vos, x, vin, y, ib, vsg, rb;

    analog function real fit;
        input f0, ft, fv, ftv, ftt, t, v;
        real f0, ft, fv, ftv, ftt, t, v;
        fit = f0 + ft * t + fv * v + ftv * t * v + ftt * t * t;
    endfunction

    // ln(1 + exp(u)), without overflow.
    analog function real softplus;
        input u;
        real u;
        if (u > 30.0)
            softplus = u;
        else
            softplus = ln(1.0 + exp(u));
    endfunction

    // A soft clamp: slope 1 between lo and hi, falling to 0 beyond them over a knee of width h.
    analog function real clamp;
        input x, lo, hi, h;
        real x, lo, hi, h;
        clamp = x - h * softplus((x - hi) / h) + h * softplus((lo - x) / h);
    endfunction

    analog begin
        t = ($temperature - 300.15) / 100.0;
        v = V(VDD, VSS) - 3.3;
        a0 = pow(10.0, fit(a0db_0, a0db_t, a0db_v, a0db_tv, a0db_tt, t, v) / 20.0);
        wp1 = 2.0 * `M_PI * pow(10.0, fit(lp1_0, lp1_t, lp1_v, lp1_tv, lp1_tt, t, v));
        vin = V(IN, VSS) - vmid;
        if (vin > vfit)
            vin = vfit;
        if (vin < -vfit)
            vin = -vfit;
        vos = fit(vos7_0, vos7_t, vos7_v, vos7_tv, vos7_tt, t, v);
        vos = vos * vin + fit(vos6_0, vos6_t, vos6_v, vos6_tv, vos6_tt, t, v);
        vos = vos * vin + fit(vos5_0, vos5_t, vos5_v, vos5_tv, vos5_tt, t, v);
        vos = vos * vin + fit(vos4_0, vos4_t, vos4_v, vos4_tv, vos4_tt, t, v);
        vos = vos * vin + fit(vos3_0, vos3_t, vos3_v, vos3_tv, vos3_tt, t, v);
        vos = vos * vin + fit(vos2_0, vos2_t, vos2_v, vos2_tv, vos2_tt, t, v);
        vos = vos * vin + fit(vos1_0, vos1_t, vos1_v, vos1_tv, vos1_tt, t, v);
        vos = vos * vin + fit(vos0_0, vos0_t, vos0_v, vos0_tv, vos0_tt, t, v);
        wz1 = 2.0 * `M_PI * pow(10.0, fit(lz1_0, lz1_t, lz1_v, lz1_tv, lz1_tt, t, v)
              + vin * (fit(lz1x_0, lz1x_t, lz1x_v, lz1x_tv, lz1x_tt, t, v)
              + vin * fit(lz1xx_0, lz1xx_t, lz1xx_v, lz1xx_tv, lz1xx_tt, t, v)));
        wp2 = 2.0 * `M_PI * pow(10.0, fit(lp2_0, lp2_t, lp2_v, lp2_tv, lp2_tt, t, v)
              + vin * (fit(lp2x_0, lp2x_t, lp2x_v, lp2x_tv, lp2x_tt, t, v)
              + vin * fit(lp2xx_0, lp2xx_t, lp2xx_v, lp2xx_tv, lp2xx_tt, t, v)));
        wz2 = 2.0 * `M_PI * pow(10.0, fit(lz2_0, lz2_t, lz2_v, lz2_tv, lz2_tt, t, v)
              + vin * (fit(lz2x_0, lz2x_t, lz2x_v, lz2x_tv, lz2x_tt, t, v)
              + vin * fit(lz2xx_0, lz2xx_t, lz2xx_v, lz2xx_tv, lz2xx_tt, t, v)));
        x = V(IN, SNS) + vos;

        // Pole 1: a0 times x into a node of 1 ohm and 1/wp1 F (the node's voltage is about the output's).
        I(n1, VSS) <+ -a0 * x + V(n1, VSS) + ddt(V(n1, VSS)) / wp1;
        // The LHP zero and the first of the double pole: unity gain from n1 with (1 + s/wz1), into 1 ohm, 1/wp2 F.
        I(n2, VSS) <+ -(V(n1, VSS) + ddt(V(n1, VSS)) / wz1) + V(n2, VSS) + ddt(V(n2, VSS)) / wp2;
        // The RHP zero and the second of the double pole: unity gain from n2 with (1 - s/wz2), into 1 ohm, 1/wp2 F.
        I(n3, VSS) <+ -(V(n2, VSS) - ddt(V(n2, VSS)) / wz2) + V(n3, VSS) + ddt(V(n3, VSS)) / wp2;
        // The output range: the clamp at the knees vlo and vhi, then rout to OUT.
        y = clamp(V(n3, VSS), fit(vlo_0, vlo_t, vlo_v, vlo_tv, vlo_tt, t, v),
                  fit(vhi_0, vhi_t, vhi_v, vhi_tv, vhi_tt, t, v), hclamp);
        I(OUT, VSS) <+ (V(OUT, VSS) - y) / rout;

        I(IN, VSS) <+ fit(cin_0, cin_t, cin_v, cin_tv, cin_tt, t, v) * ddt(V(IN, VSS));
        I(SNS, VSS) <+ fit(csns_0, csns_t, csns_v, csns_tv, csns_tt, t, v) * ddt(V(SNS, VSS));

        // IBIAS and the supply current.
        vsg = fit(vsg_0, vsg_t, vsg_v, vsg_tv, vsg_tt, t, v);
        rb = fit(rb_0, rb_t, rb_v, rb_tv, rb_tt, t, v);
        I(VDD, IBIAS) <+ (V(VDD, IBIAS) - vsg) / rb;
        ib = (V(VDD, IBIAS) - vsg) / rb;
        if (ib < 0.0)
            ib = 0.0;
        I(VDD, VSS) <+ (fit(kdd_0, kdd_t, kdd_v, kdd_tv, kdd_tt, t, v) + vin * (fit(kddx_0, kddx_t, kddx_v, kddx_tv,
                        kddx_tt, t, v) + vin * fit(kddxx_0, kddxx_t, kddxx_v, kddxx_tv, kddxx_tt, t, v))) * ib;
    end
endmodule
