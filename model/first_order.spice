* first_order_model: real pole, one model integrator with unity feedback
.subckt first_order_model inp inn outp outn ref params: c=1p code=13
N1 inp inn outn outp outp outn ref ref outgmc7_integrator c={c} code={code}
.ends first_order_model
