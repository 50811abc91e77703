* outgmc7_model: the filter of model integrators, P B1 B2 B3, outputs around vcm
* the arrays are the design table's (ip/cap_arrays.py) at this corner's capacitance, from
* the parameter file that model/bench.py writes
.subckt outgmc7_model inp inn outp outn vcm params: code=13
XP inp inn pp pn vcm first_order_model c={c_p} code={code}
XB1 pp pn b1p b1n vcm biquad_model c1={c_b1_1} c2={c_b1_2} code={code}
XB2 b1p b1n b2p b2n vcm biquad_model c1={c_b2_1} c2={c_b2_2} code={code}
XB3 b2p b2n outp outn vcm biquad_model c1={c_b3_1} c2={c_b3_2} code={code}

* routes between sections, as in the transistor filter
Cw_pp pp 0 {c_route}
Cw_pn pn 0 {c_route}
Cw_b1p b1p 0 {c_route}
Cw_b1n b1n 0 {c_route}
Cw_b2p b2p 0 {c_route}
Cw_b2n b2n 0 {c_route}
Cw_outp outp 0 {c_route}
Cw_outn outn 0 {c_route}
.ends outgmc7_model
