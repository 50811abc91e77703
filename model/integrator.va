// integrator: behavioural model of one outgmc7 integrator, two summed gm inputs on one
// output pair, referred to the common-mode node ref. The voltage of ctl against ref adds to
// the code, so that a tuning loop can move it during a transient; tie ctl to ref for a fixed code.
`include "disciplines.vams"

module integrator(ap, an, bp, bn, outp, outn, ref, ctl);
inout ap, an, bp, bn, outp, outn, ref, ctl;
electrical ap, an, bp, bn, outp, outn, ref, ctl;
electrical x;

// array on each output, and the tuning code; codes past 0 and 31 stand for a reference
// current off 10 uA (model/loop.py)
(*type="instance"*) parameter real c = 0 from [0:inf);
(*type="instance"*) parameter real code = 0 from [-8:40];

// transconductance against the tuning code, gm_ref at code_ref
parameter real gm_ref = 0.85e-3 from (0:inf);
parameter real code_ref = 13 from [0:31];
parameter real gm_slope = 0;
parameter real gm_bend = 0;

// output conductance at code_ref and against the code, node and input capacitance per side
parameter real go = 50e-6 from [0:inf);
parameter real go_slope = 0;
parameter real go_bend = 0;
parameter real cp = 0.8e-12 from [0:inf);
parameter real cin = 0.13e-12 from [0:inf);

// excess-phase pole at code_ref and against the code
parameter real tp = 70e-12 from [0:inf);
parameter real tp_slope = 0;
parameter real tp_bend = 0;

// odd curvature of the transfer, white output noise per side
parameter real a3 = 0;
parameter real a5 = 0;
parameter real in2 = 0 from [0:inf);

real gm, gout, tpole, va, vb, dc, dc2;

analog function real f;
    input v, k3, k5;
    real v, k3, k5;
    f = v * (1 + v * v * (k3 + k5 * v * v));
endfunction

analog begin
    // the installed OpenVAF miscompiled these laws nested as 1 + dc (slope + dc bend), and a
    // two-integrator loop lost half its gain; the expanded form compiles right (tests/test_model_va.py)
    dc = code + V(ctl, ref) - code_ref;
    dc2 = dc * dc;
    gm = gm_ref * (1 + gm_slope * dc + gm_bend * dc2);
    gout = go * (1 + go_slope * dc + go_bend * dc2);
    tpole = tp * (1 + tp_slope * dc + tp_bend * dc2);
    va = V(ap, an);
    vb = V(bp, bn);

    // x carries f(va) + f(vb) through the excess pole: x + tpole dx/dt = f(va) + f(vb)
    I(x) <+ V(x) - f(va, a3, a5) - f(vb, a3, a5);
    I(x) <+ ddt(tpole * V(x));

    // (c + cp) dv/dt = +-gm x - gout v on each output
    I(outp, ref) <+ -gm * V(x) + gout * V(outp, ref) + ddt((c + cp) * V(outp, ref));
    I(outn, ref) <+ gm * V(x) + gout * V(outn, ref) + ddt((c + cp) * V(outn, ref));
    I(outp, ref) <+ white_noise(in2, "outp");
    I(outn, ref) <+ white_noise(in2, "outn");

    I(ap, ref) <+ ddt(cin * V(ap, ref));
    I(an, ref) <+ ddt(cin * V(an, ref));
    I(bp, ref) <+ ddt(cin * V(bp, ref));
    I(bn, ref) <+ ddt(cin * V(bn, ref));
end
endmodule
