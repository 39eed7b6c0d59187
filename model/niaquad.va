`include "constants.vams"
`include "disciplines.vams"

module niaquad(ib1, ib2, bias_en, run, amp_ok, out0, out90, out180, out270);
inout ib1, ib2, bias_en, run, amp_ok, out0, out90, out180, out270;
electrical ib1, ib2, bias_en, run, amp_ok, out0, out90, out180, out270;

// State nodes carry currents in uA and the integrator's node in volts. Each state equation
// is written as a current of gs times its residual, so the nodes stay well scaled.
electrical x1, x2, w1, w2, vc, ve, dq, wf;

// pins
parameter real rin = 50e3 from (0:inf);
parameter real vdd = 1.8 from (0:inf);
parameter real rout = 1e3 from (0:inf);
parameter real copy = 10 from (0:inf);

// translinear input: Rn(IB1) = rn * exp(-rn_slope L - rn_curv L^2), L = ln(IB1 / ib1_ref)
parameter real ib1_ref = 8e-6 from (0:inf);
parameter real rn1 = 6e3 from (0:inf);
parameter real rn2 = 6e3 from (0:inf);
parameter real rn_slope = 1 from [0:inf);
parameter real rn_curv = 0;
parameter real c1 = 20e-12 from (0:inf);
parameter real c2 = 20e-12 from (0:inf);
parameter real gnp = 2 from (0:inf);

// transconductor: gm RK at ib1_ref and the nominal tail, and its shape over IB1 and the tail
parameter real gmrk1 = 1 from (0:inf);
parameter real gmrk2 = 1 from (0:inf);
parameter real gain_slope = 0;
parameter real gain_curv = 0;
parameter real gain_tail_exp = 0.75;
parameter real lim_ratio = 0.5 from (0:inf);

// excess phase as one pole, at xpole times 1/(2 pi Rn C), over IB1 and the tail
parameter real xpole1 = 2.7 from (0:inf);
parameter real xpole2 = 2.7 from (0:inf);
parameter real xpole_slope = 0;
parameter real xpole_curv = 0;
parameter real xpole_tail_exp = 0;

// tails: base plus trim, both scaled by IB2
parameter real tail_base = 3.6e-6 from (0:inf);
parameter real trim_nom = 2.4e-6 from [0:inf);
parameter real trim_min = 0 from [0:inf);
parameter real trim_max = 6e-6 from (0:inf);
parameter real trim_gain = 35e-6 from (0:inf);
parameter real err_nom = 0.88 from (0:inf);
parameter real trim_preset = 7.8e-6 from [0:inf);

// detector, integrator and window
parameter real amp_ratio = 1 from (0:inf);
parameter real kd = 0.37e-6 from (0:inf);
parameter real det_pole = 1e6 from (0:inf);
parameter real rz = 100e3 from (0:inf);
parameter real cagc = 60e-12 from (0:inf);
parameter real cerr = 1e-12 from (0:inf);
parameter real win_low = 0.9 from (0:inf);
parameter real win_high = 1.1 from (0:inf);
parameter real win_tau = 4e-6 from (0:inf);

// start-up kick on the first section's n node, in volts
parameter real kick = 10e-3;

real gs, tn, soft, hold;
real en, released, iref1, iref2, lnib, rn_shape;
real a1, a2, ax1, ax2, tail, tail_ratio, trim, ilim, g1, g2, pole;
real iz1, iz2, id1, id2, in1, in2, sum, sset, ierr, verr, amp, ok;

analog function real sigmoid;
    input z;
    real z;
    sigmoid = 0.5 * (1 + tanh(z));
endfunction

analog function real softplus;
    input z, width;
    real z, width;
    softplus = (z > 30 * width) ? z : width * ln(1 + exp(z / width));
endfunction

analog begin
    gs = 1e-6;
    tn = 1e-6;
    soft = 0.02;

    // control: bias on, capacitors released
    en = sigmoid((V(bias_en) - vdd / 2) / (0.02 * vdd));
    released = en * sigmoid((V(run) - vdd / 2) / (0.02 * vdd));
    hold = 1e3 * (1 - released);

    iref1 = en * max(V(ib1), 0) / rin;
    iref2 = en * max(V(ib2), 0) / rin;
    I(ib1) <+ V(ib1) / rin;
    I(ib2) <+ V(ib2) / rin;

    // allpass corner of each section
    lnib = ln(max(iref1, 1e-3 * ib1_ref) / ib1_ref);
    rn_shape = exp(-rn_slope * lnib - rn_curv * lnib * lnib);
    a1 = 1 / (rn1 * rn_shape * c1);
    a2 = 1 / (rn2 * rn_shape * c2);

    // tail trim from the integrator node
    verr = V(ve);
    trim = trim_nom + trim_gain * (err_nom - verr);
    trim = trim_min + softplus(trim - trim_min, soft * 1e-6) - softplus(trim - trim_max, soft * 1e-6);
    tail = (iref2 / 10e-6) * (tail_base + trim);
    tail_ratio = max(tail / (tail_base + trim_nom), 1e-3);
    ilim = 1e6 * lim_ratio * max(tail, 1e-9);

    // gain and excess pole
    g1 = gmrk1 * exp(gain_slope * lnib + gain_curv * lnib * lnib) * pow(tail_ratio, gain_tail_exp);
    g2 = gmrk2 * exp(gain_slope * lnib + gain_curv * lnib * lnib) * pow(tail_ratio, gain_tail_exp);
    pole = exp(xpole_slope * lnib + xpole_curv * lnib * lnib) * pow(tail_ratio, xpole_tail_exp);
    ax1 = a1 * xpole1 * pole;
    ax2 = a2 * xpole2 * pole;

    // section 1 takes section 2's inverted output, section 2 takes section 1's
    id1 = en * ilim * tanh(g1 * V(w1) / ilim);
    id2 = en * ilim * tanh(g2 * V(w2) / ilim);

    in1 = -id2;
    in2 = id1;

    // n nodes: x follows the input through Rn C; z takes p less gnp times n
    I(x1) <+ gs * (ddt(tn * V(x1)) + a1 * tn * (V(x1) - in1));
    I(x2) <+ gs * (ddt(tn * V(x2)) + a2 * tn * (V(x2) - in2));
    iz1 = in1 - gnp * V(x1);
    iz2 = in2 - gnp * V(x2);

    // excess pole of each section
    I(w1) <+ gs * (ddt(tn * V(w1)) + ax1 * tn * (V(w1) - iz1));
    I(w2) <+ gs * (ddt(tn * V(w2)) + ax2 * tn * (V(w2) - iz2));

    // hold: in BIAS the first n node sits at the kick and the second at rest; both discharge in power-down
    I(x1) <+ gs * hold * (V(x1) - en * 1e6 * kick / (rn1 * rn_shape));
    I(x2) <+ gs * hold * V(x2);
    I(w1) <+ gs * 1e3 * (1 - en) * V(w1);
    I(w2) <+ gs * 1e3 * (1 - en) * V(w2);

    // detector: quadrature sum of squares against the set point from IB2
    sum = id1 * id1 + id2 * id2;
    sset = pow(amp_ratio * 1e6 * iref2, 2) / (copy * copy) + 1e-9;
    I(dq) <+ gs * (ddt(tn * V(dq)) + 2 * `M_PI * det_pole * tn * (V(dq) - 0.5e6 * kd * (sum / sset - 1)));
    I(dq) <+ gs * 1e3 * (1 - en) * V(dq);
    ierr = 1e-6 * V(dq);

    // integrator: the error node's own capacitance, and C_agc behind R_z; preset in BIAS, discharged in
    // power-down
    I(ve) <+ ddt(cerr * V(ve)) + (V(ve) - V(vc)) / rz - en * ierr;
    I(vc) <+ ddt(cagc * V(vc)) - (V(ve) - V(vc)) / rz;
    I(ve) <+ 1e-4 * (softplus(V(ve) - vdd, soft) - softplus(-V(ve), soft));
    I(ve) <+ 1e-3 * (1 - released) * (V(ve) - en * (err_nom - (trim_preset - trim_nom) / trim_gain));
    I(vc) <+ 1e-3 * (1 - released) * (V(vc) - en * (err_nom - (trim_preset - trim_nom) / trim_gain));

    // window on the detected amplitude, over the set point, through the comparators' own lag
    amp = sqrt(sum + 1e-12) / sqrt(sset);
    I(wf) <+ gs * (ddt(tn * V(wf)) + tn / win_tau * (V(wf) - amp));
    I(wf) <+ gs * 1e3 * (1 - en) * V(wf);
    ok = en * sigmoid((V(wf) - win_low) / 0.005) * sigmoid((win_high - V(wf)) / 0.005);
    I(amp_ok) <+ (V(amp_ok) - vdd * ok) / rout;

    // output pins: OUT0 = +10 id1, OUT90 = -10 id2, OUT180 = -10 id1, OUT270 = +10 id2
    I(out0) <+ -1e-6 * copy * id1;
    I(out90) <+ 1e-6 * copy * id2;
    I(out180) <+ 1e-6 * copy * id1;
    I(out270) <+ -1e-6 * copy * id2;
end
endmodule
