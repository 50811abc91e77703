* vcm_buffer: two-stage unity-gain buffer that drives the vcm pin from vcmref
.subckt vcm_buffer in out fb iref vdd vss

* input stage, 10 uA tail from a copy of the dac reference
XNT tail iref vss vss sg13_lv_nmos w=15u l=6u ng=20 ad=2.85p as=3.075p pd=22.6u ps=24.7u
XNI o1 in tail vss sg13_lv_nmos w=6u l=4u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XNF ma fb tail vss sg13_lv_nmos w=6u l=4u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XPA ma ma vdd vdd sg13_lv_pmos w=4.5u l=2u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XPO o1 ma vdd vdd sg13_lv_pmos w=4.5u l=2u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* output stage, 80 uA at the load density
XPD out o1 vdd vdd sg13_lv_pmos w=72u l=2u ng=16 ad=13.68p as=15.03p pd=78.08u ps=87.68u
XNB pb iref vss vss sg13_lv_nmos w=15u l=6u ng=20 ad=2.85p as=3.075p pd=22.6u ps=24.7u
XPB pb pb vdd vdd sg13_lv_pmos w=9u l=2u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
XPM nb pb vdd vdd sg13_lv_pmos w=9u l=2u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
XND nb nb vss vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNO out nb vss vss sg13_lv_nmos w=24u l=1u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u

* miller compensation with a nulling resistor
XCC o1 cz cap_cmim w=36u l=36u
XRZ cz out vss rppd w=1u l=38u

Cw_tail tail vss 2f
Cw_o1 o1 vss 3f
Cw_ma ma vss 2f
Cw_pb pb vss 2f
Cw_nb nb vss 2f
Cw_cz cz vss 2f
Cw_out out vss 5f
.ends vcm_buffer
