// ttd_channel_model: behavioural model of the true-time-delay channel (spice/ttd_channel.spice).
// Ports: inp inn (RF in, 50 ohm a side), outp outn (RF out), c1..c4 (coarse thermometer), f0..f3
// (fine word, f3 the MSB), g0 g1 (gain step 2*g1 + g0), t0..t5 (trim word, binary, t5 the MSB),
// vdd vss. Code pins are voltages, each switched smoothly about V(vdd,vss)/2.
// (The channel's pd, iref and rref pins have no counterpart: the model is the channel on.)
// ddt branches only (coupled-inductor flux and shunt charge): no cross, timer, transition, idtmod
// or absdelay. Every element value is per side (the P and N lines are alike for a differential
// wave); parameters are the tt values fitted from block runs by meas/model.py (signoff bench
// `model`), so an instance with no parameters is the tt channel.
//
// Signal path, as the circuit:
//   inp -[input stage: conductance gi, ci; transconductance gmi with pole taui]-> e0 (near R_T: ge0, ce0)
//   e0 also carries the trim bank (ttd_trim): ctr0 + code x ctru a side, code = 32 t5 + ... + t0
//   e0 -[end coil lc0 + rc0]-> n0 -[section 1]-> n1 -[2]-> n2 -[3]-> n3 -[4]-> n4
//   n4 -[shaper: lsh + rsh with csh across; shunt csha at n4, cshb at e4]-> e4
//   e4 -[amplifier input network gai, cai; gain gma x (1 - 2 x crossed fraction), poles ta1 ta2]-> out
// Section k (coarse bit c_k, state s_k in 0..1): a pi of
//   series: flux_p = L0 i_p - sgn M i_n (sgn = 2 s_k - 1: the bridge crossed, +1, or straight, -1),
//           so a differential wave sees L0 + sgn M (L_long when crossed, L_short when straight),
//           with series R interpolated between the states;
//   shunt at its a end: ca (coarse state), at its b end: cb (coarse state) + vernier bits cf0..cf3.
// Nodes 0 and 4 also carry a dummy bridge's capacitance (cdum, the per-side share).
`include "constants.vams"
`include "disciplines.vams"

module ttd_channel_model(inp, inn, outp, outn, c1, c2, c3, c4, f0, f1, f2, f3, g0, g1,
                         t0, t1, t2, t3, t4, t5, vdd, vss);
    inout inp, inn, outp, outn, c1, c2, c3, c4, f0, f1, f2, f3, g0, g1, t0, t1, t2, t3, t4, t5, vdd, vss;
    electrical inp, inn, outp, outn, c1, c2, c3, c4, f0, f1, f2, f3, g0, g1, t0, t1, t2, t3, t4, t5, vdd, vss;
    // line nodes, P and N sides
    electrical e0p, e0n, n0p, n0n, n1p, n1n, n2p, n2n, n3p, n3n, n4p, n4n, e4p, e4n;
    // internal: shaper coil node, input-stage pole, amplifier poles
    electrical m4p, m4n, xip, xin, a1, a2;

    // Defaults: the tt fit of the model bench (signoff run signoff/ttd.toml in .ci/run on a clean clone of
    // commit 6357f0e, model_card.inc at tt; block runs with the drawn core extracted, other blocks
    // schematic), rounded to 5 digits; the section run's twelve and the bridge run's cdum from the
    // tt fit of the section with its bridge at W = 54 um and coarse MIMs of 94 fF a side (signoff
    // sim signoff/ttd.toml model --corner tt on that circuit, before its commit).
    // ---- section run (ttd_section between 50 ohm a side); lo = coarse 0 (straight), hi = 1 (crossed)
    parameter real ls_lo = 3.3606e-10;   // series inductance a side, short state, L - M (H)
    parameter real ls_hi = 9.9564e-10;   // series inductance a side, long state, L + M (H)
    parameter real rs_lo = 13.075;       // series resistance a side (winding, bridge R_on) (ohm)
    parameter real rs_hi = 13.070;
    parameter real ca_lo = 8.8585e-14;   // a-end shunt: coarse-only half bank, bridge and winding ends (F)
    parameter real ca_hi = 1.6742e-13;
    parameter real cb_lo = 1.3545e-13;   // b-end shunt, vernier word 0 (F)
    parameter real cb_hi = 2.1464e-13;
    parameter real ga_lo = 2.5366e-05;   // a-end shunt conductance (bank switch loss) (S)
    parameter real ga_hi = 3.8354e-05;
    parameter real gb_lo = 2.7511e-05;   // b-end shunt conductance (S)
    parameter real gb_hi = 3.8234e-05;
    // ---- bank run (ttd_capbank alone): capacitance and conductance that each vernier bit adds
    parameter real cf0 = 4.9901e-15;
    parameter real cf1 = 1.0786e-14;
    parameter real cf2 = 1.8026e-14;
    parameter real cf3 = 3.9387e-14;
    parameter real gf0 = 7.259e-07;
    parameter real gf1 = 1.4409e-06;
    parameter real gf2 = 2.4809e-06;
    parameter real gf3 = 4.9211e-06;
    // ---- bridge run: the dummy bridge at nodes 0 and 4 (code 0), its per-side share (half)
    parameter real cdum = 7.4698e-14;
    // ---- end coil (ttd_coil, l = 1.25 nH; Q = 10 at 2 GHz; 4 fF a lead): the netlist's values
    parameter real lc0 = 1.25e-9;
    parameter real rc0 = 1.57080;
    parameter real ccl = 4e-15;
    // ---- shaper run (ttd_shaper): series coil with its R, capacitance across, shunt at both ends
    parameter real lsh = 9.36e-10;
    parameter real rsh = 1.176;
    parameter real csh = 3.9931e-13;
    parameter real csha = 4e-15;
    parameter real cshb = 2.0469e-13;
    // ---- input block run (ttd_input with ttd_inbias); kin0: the stated input level / vdd
    parameter real kin0 = 0.7;
    parameter real gi = 0.022194;        // input conductance (S)
    parameter real ci = 4.6294e-13;      // input capacitance (F)
    parameter real gmi = 0.022344;       // transconductance into the line (S)
    parameter real taui = 1.9144e-12;    // its pole (s)
    parameter real ge0 = 0.024623;       // near end at e0: near R_T and the drains (S)
    parameter real ce0 = 8.2375e-14;     // near-end capacitance at e0 (F)
    // ---- trim run (ttd_trim alone, codes 0 and 63): its capacitance at e0 a side, code 0 (the
    // off switches' share) and the unit that each code step adds
    parameter real ctr0 = 5.1434e-14;   // tt fit: signoff sim model --corner tt, build/hC/model_tt (not a CI run)
    parameter real ctru = 3.4433e-15;
    // ---- amplifier block run (ttd_amp with ttd_cmfb, ttd_bias)
    parameter real gai = 0.025068;       // input network conductance at e4, per side (S)
    parameter real cai = 1.0302e-13;     // input network capacitance at e4, per side (F)
    parameter real gma = 0.058589;       // differential transconductance, gain step 3 (S)
    parameter real xa = 0.050462;        // crossed fraction of segment A (when g0 = 0)
    parameter real xb = 0.1009;         // crossed fraction of segment B (when g1 = 0)
    parameter real ta1 = 1.5018e-11;     // first pole (s)
    parameter real ta2 = 1.5018e-11;     // second pole (s)
    parameter real goa = 0.018133;       // output conductance per side (S)
    parameter real coa = 1.4714e-13;     // output capacitance per side (F)
    parameter real vocm = 0.31;          // output common mode below vdd (ttd_bias's vcmr: 50 uA in 28 load units, 6.27 kohm) (V)
    parameter real vsw = 0.05;           // code pins: width of the smooth switch (V)

    real vh, s1, s2, s3, s4, b0, b1, b2, b3, h0, h1, ktr, ctr;
    real l0, mm, sg1, sg2, sg3, sg4;
    real ca1, ca2, ca3, ca4, cb1, cb2, cb3, cb4, gaa1, gaa2, gaa3, gaa4, gbb1, gbb2, gbb3, gbb4;
    real r1, r2, r3, r4, cv, gv, vin0, gm;
    real cn0, cn1, cn2, cn3, cn4, gn0, gn1, gn2, gn3, gn4;

    branch (e0p, n0p) lp0;
    branch (e0n, n0n) ln0;
    branch (n0p, n1p) lp1;
    branch (n0n, n1n) ln1;
    branch (n1p, n2p) lp2;
    branch (n1n, n2n) ln2;
    branch (n2p, n3p) lp3;
    branch (n2n, n3n) ln3;
    branch (n3p, n4p) lp4;
    branch (n3n, n4n) ln4;
    branch (n4p, m4p) lsp;
    branch (n4n, m4n) lsn;

    analog begin
        vh = V(vdd, vss) / 2;
        // smooth code bits, 0..1
        s1 = 0.5 * (1 + tanh((V(c1, vss) - vh) / vsw));
        s2 = 0.5 * (1 + tanh((V(c2, vss) - vh) / vsw));
        s3 = 0.5 * (1 + tanh((V(c3, vss) - vh) / vsw));
        s4 = 0.5 * (1 + tanh((V(c4, vss) - vh) / vsw));
        b0 = 0.5 * (1 + tanh((V(f0, vss) - vh) / vsw));
        b1 = 0.5 * (1 + tanh((V(f1, vss) - vh) / vsw));
        b2 = 0.5 * (1 + tanh((V(f2, vss) - vh) / vsw));
        b3 = 0.5 * (1 + tanh((V(f3, vss) - vh) / vsw));
        h0 = 0.5 * (1 + tanh((V(g0, vss) - vh) / vsw));
        h1 = 0.5 * (1 + tanh((V(g1, vss) - vh) / vsw));
        // trim code 0..63, each bit through the same smooth switch
        ktr = 0.5 * (1 + tanh((V(t0, vss) - vh) / vsw))
            + 2 * 0.5 * (1 + tanh((V(t1, vss) - vh) / vsw))
            + 4 * 0.5 * (1 + tanh((V(t2, vss) - vh) / vsw))
            + 8 * 0.5 * (1 + tanh((V(t3, vss) - vh) / vsw))
            + 16 * 0.5 * (1 + tanh((V(t4, vss) - vh) / vsw))
            + 32 * 0.5 * (1 + tanh((V(t5, vss) - vh) / vsw));
        ctr = ctr0 + ktr * ctru;

        // ---- section values from the states
        l0 = (ls_hi + ls_lo) / 2;        // self inductance a side
        mm = (ls_hi - ls_lo) / 2;        // mutual inductance
        sg1 = 2 * s1 - 1;  sg2 = 2 * s2 - 1;  sg3 = 2 * s3 - 1;  sg4 = 2 * s4 - 1;
        r1 = rs_lo + s1 * (rs_hi - rs_lo);
        r2 = rs_lo + s2 * (rs_hi - rs_lo);
        r3 = rs_lo + s3 * (rs_hi - rs_lo);
        r4 = rs_lo + s4 * (rs_hi - rs_lo);
        ca1 = ca_lo + s1 * (ca_hi - ca_lo);  gaa1 = ga_lo + s1 * (ga_hi - ga_lo);
        ca2 = ca_lo + s2 * (ca_hi - ca_lo);  gaa2 = ga_lo + s2 * (ga_hi - ga_lo);
        ca3 = ca_lo + s3 * (ca_hi - ca_lo);  gaa3 = ga_lo + s3 * (ga_hi - ga_lo);
        ca4 = ca_lo + s4 * (ca_hi - ca_lo);  gaa4 = ga_lo + s4 * (ga_hi - ga_lo);
        cv = b0 * cf0 + b1 * cf1 + b2 * cf2 + b3 * cf3;      // vernier word, every b bank
        gv = b0 * gf0 + b1 * gf1 + b2 * gf2 + b3 * gf3;
        cb1 = cb_lo + s1 * (cb_hi - cb_lo) + cv;  gbb1 = gb_lo + s1 * (gb_hi - gb_lo) + gv;
        cb2 = cb_lo + s2 * (cb_hi - cb_lo) + cv;  gbb2 = gb_lo + s2 * (gb_hi - gb_lo) + gv;
        cb3 = cb_lo + s3 * (cb_hi - cb_lo) + cv;  gbb3 = gb_lo + s3 * (gb_hi - gb_lo) + gv;
        cb4 = cb_lo + s4 * (cb_hi - cb_lo) + cv;  gbb4 = gb_lo + s4 * (gb_hi - gb_lo) + gv;
        // node totals: node j holds section j's b bank and section j+1's a bank
        cn0 = ccl + cdum + ca1;   gn0 = gaa1;
        cn1 = cb1 + ca2;          gn1 = gbb1 + gaa2;
        cn2 = cb2 + ca3;          gn2 = gbb2 + gaa3;
        cn3 = cb3 + ca4;          gn3 = gbb3 + gaa4;
        cn4 = cb4 + cdum + csha;  gn4 = gbb4;

        // ---- input stage: the bias loop holds the inputs at kin0 x vdd; the CG passes its
        // source current to the near end through one pole
        vin0 = kin0 * V(vdd, vss);
        I(inp, vss) <+ gi * (V(inp, vss) - vin0) + ci * ddt(V(inp, vss));
        I(inn, vss) <+ gi * (V(inn, vss) - vin0) + ci * ddt(V(inn, vss));
        I(xip, vss) <+ V(xip, vss) - (V(inp, vss) - vin0) + taui * ddt(V(xip, vss));
        I(xin, vss) <+ V(xin, vss) - (V(inn, vss) - vin0) + taui * ddt(V(xin, vss));
        I(e0p, vss) <+ -gmi * V(xip, vss) + ge0 * V(e0p, vss) + ce0 * ddt(V(e0p, vss));
        I(e0n, vss) <+ -gmi * V(xin, vss) + ge0 * V(e0n, vss) + ce0 * ddt(V(e0n, vss));
        // trim bank at the near end: shunt charge of the code's capacitance
        I(e0p, vss) <+ ddt(ctr * V(e0p, vss));
        I(e0n, vss) <+ ddt(ctr * V(e0n, vss));

        // ---- end coil
        V(lp0) <+ rc0 * I(lp0) + lc0 * ddt(I(lp0));
        V(ln0) <+ rc0 * I(ln0) + lc0 * ddt(I(ln0));
        I(e0p, vss) <+ ccl * ddt(V(e0p, vss));
        I(e0n, vss) <+ ccl * ddt(V(e0n, vss));

        // ---- four sections: coupled flux of the two lines, bridge sign from the coarse bit
        V(lp1) <+ r1 * I(lp1) + ddt(l0 * I(lp1) - sg1 * mm * I(ln1));
        V(ln1) <+ r1 * I(ln1) + ddt(l0 * I(ln1) - sg1 * mm * I(lp1));
        V(lp2) <+ r2 * I(lp2) + ddt(l0 * I(lp2) - sg2 * mm * I(ln2));
        V(ln2) <+ r2 * I(ln2) + ddt(l0 * I(ln2) - sg2 * mm * I(lp2));
        V(lp3) <+ r3 * I(lp3) + ddt(l0 * I(lp3) - sg3 * mm * I(ln3));
        V(ln3) <+ r3 * I(ln3) + ddt(l0 * I(ln3) - sg3 * mm * I(lp3));
        V(lp4) <+ r4 * I(lp4) + ddt(l0 * I(lp4) - sg4 * mm * I(ln4));
        V(ln4) <+ r4 * I(ln4) + ddt(l0 * I(ln4) - sg4 * mm * I(lp4));
        // shunt charge at the line nodes
        I(n0p, vss) <+ gn0 * V(n0p, vss) + ddt(cn0 * V(n0p, vss));
        I(n0n, vss) <+ gn0 * V(n0n, vss) + ddt(cn0 * V(n0n, vss));
        I(n1p, vss) <+ gn1 * V(n1p, vss) + ddt(cn1 * V(n1p, vss));
        I(n1n, vss) <+ gn1 * V(n1n, vss) + ddt(cn1 * V(n1n, vss));
        I(n2p, vss) <+ gn2 * V(n2p, vss) + ddt(cn2 * V(n2p, vss));
        I(n2n, vss) <+ gn2 * V(n2n, vss) + ddt(cn2 * V(n2n, vss));
        I(n3p, vss) <+ gn3 * V(n3p, vss) + ddt(cn3 * V(n3p, vss));
        I(n3n, vss) <+ gn3 * V(n3n, vss) + ddt(cn3 * V(n3n, vss));
        I(n4p, vss) <+ gn4 * V(n4p, vss) + ddt(cn4 * V(n4p, vss));
        I(n4n, vss) <+ gn4 * V(n4n, vss) + ddt(cn4 * V(n4n, vss));

        // ---- far-end shaper: series coil with its R, a capacitance across, shunt at e4
        V(lsp) <+ lsh * ddt(I(lsp));
        V(lsn) <+ lsh * ddt(I(lsn));
        I(m4p, e4p) <+ V(m4p, e4p) / rsh;
        I(m4n, e4n) <+ V(m4n, e4n) / rsh;
        I(n4p, e4p) <+ csh * ddt(V(n4p, e4p));
        I(n4n, e4n) <+ csh * ddt(V(n4n, e4n));
        I(e4p, vss) <+ cshb * ddt(V(e4p, vss));
        I(e4n, vss) <+ cshb * ddt(V(e4n, vss));

        // ---- amplifier: input network, gain step, two poles, Norton output to vdd - vocm
        I(e4p, vss) <+ gai * V(e4p, vss) + cai * ddt(V(e4p, vss));
        I(e4n, vss) <+ gai * V(e4n, vss) + cai * ddt(V(e4n, vss));
        gm = gma * (1 - 2 * (xa * (1 - h0) + xb * (1 - h1)));
        I(a1, vss) <+ V(a1, vss) - V(e4p, e4n) + ta1 * ddt(V(a1, vss));
        I(a2, vss) <+ V(a2, vss) - V(a1, vss) + ta2 * ddt(V(a2, vss));
        I(outp, vss) <+ -0.5 * gm * V(a2, vss) + goa * (V(outp, vss) - (V(vdd, vss) - vocm))
                        + coa * ddt(V(outp, vss));
        I(outn, vss) <+ 0.5 * gm * V(a2, vss) + goa * (V(outn, vss) - (V(vdd, vss) - vocm))
                        + coa * ddt(V(outn, vss));
    end
endmodule
