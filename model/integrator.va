// integrator: behavioural model of one outgmc7 integrator, two summed gm inputs on one
// output pair, referred to the common-mode node ref
`include "disciplines.vams"

module integrator(ap, an, bp, bn, outp, outn, ref);
inout ap, an, bp, bn, outp, outn, ref;
electrical ap, an, bp, bn, outp, outn, ref;
electrical x;

// array on each output, and the tuning code
(*type="instance"*) parameter real c = 0 from [0:inf);
(*type="instance"*) parameter real code = 0 from [0:31];

// transconductance against the tuning code, gm_ref at code_ref
parameter real gm_ref = 0.85e-3 from (0:inf);
parameter real code_ref = 13 from [0:31];
parameter real gm_slope = 0;
parameter real gm_bend = 0;

// output conductance, node and input capacitance per side
parameter real go = 50e-6 from [0:inf);
parameter real cp = 0.8e-12 from [0:inf);
parameter real cin = 0.13e-12 from [0:inf);

// excess-phase pole, odd curvature of the transfer, white output noise per side
parameter real tp = 70e-12 from [0:inf);
parameter real a3 = 0;
parameter real a5 = 0;
parameter real in2 = 0 from [0:inf);

real gm, va, vb, dc;

analog function real f;
    input v, k3, k5;
    real v, k3, k5;
    f = v * (1 + v * v * (k3 + k5 * v * v));
endfunction

analog begin
    dc = code - code_ref;
    gm = gm_ref * (1 + dc * (gm_slope + dc * gm_bend));
    va = V(ap, an);
    vb = V(bp, bn);

    // x carries f(va) + f(vb) through the excess pole: x + tp dx/dt = f(va) + f(vb)
    I(x) <+ V(x) - f(va, a3, a5) - f(vb, a3, a5);
    I(x) <+ ddt(tp * V(x));

    // (c + cp) dv/dt = +-gm x - go v on each output
    I(outp, ref) <+ -gm * V(x) + go * V(outp, ref) + ddt((c + cp) * V(outp, ref));
    I(outn, ref) <+ gm * V(x) + go * V(outn, ref) + ddt((c + cp) * V(outn, ref));
    I(outp, ref) <+ white_noise(in2, "outp");
    I(outn, ref) <+ white_noise(in2, "outn");

    I(ap, ref) <+ ddt(cin * V(ap, ref));
    I(an, ref) <+ ddt(cin * V(an, ref));
    I(bp, ref) <+ ddt(cin * V(bp, ref));
    I(bn, ref) <+ ddt(cin * V(bn, ref));
end
endmodule
