* biquad_model: two-integrator loop of model integrators; v1 is node 1, outp and outn node 2
.subckt biquad_model inp inn outp outn ref params: c1=1p c2=1p code=13
N1 inp inn outn outp v1p v1n ref ref outgmc7_integrator c={c1} code={code}
N2 v1p v1n outn outp outp outn ref ref outgmc7_integrator c={c2} code={code}
.ends biquad_model
