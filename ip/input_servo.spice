* input_servo: series resistors and a common-mode servo that holds p's inputs at vcmref
.subckt input_servo inp inn outp outn sensep sensen vcmref iref vdd vss

* series resistors, 1 kohm rppd. 2 kohm against p's input capacitance delayed the filter by
* 0.4 ns, which the integrator model does not carry (model_agreement 2.05 % at ss_1v14_85)
XRP inp outp vss rppd w=1u l=3.7u
XRN inn outn vss rppd w=1u l=3.7u

* fixed sources, 80 uA per side, for -75 to +100 mV of input common mode
* 10 uA copy of the dac reference (its 0.75u/6u unit, 20 fingers)
XNB psrc iref vss vss sg13_lv_nmos w=15u l=6u ng=20 ad=2.85p as=3.075p pd=22.6u ps=24.7u
XPB psrc psrc vdd vdd sg13_lv_pmos w=18u l=4u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XPSP outp psrc vdd vdd sg13_lv_pmos w=144u l=4u ng=32 ad=27.36p as=28.71p pd=156.16u ps=165.76u
XPSN outn psrc vdd vdd sg13_lv_pmos w=144u l=4u ng=32 ad=27.36p as=28.71p pd=156.16u ps=165.76u

* error amplifier: each input against vcmref in a pair of its own, drains summed
* with both gates on one pair the square of the signal reached eo, and the 10 MHz common mode
* that it left on p's inputs modulated p's degeneration (thd -43.0 against -47.7 dBc)
* tails, half the 10 uA copy each
XNT1 tail1 iref vss vss sg13_lv_nmos w=7.5u l=6u ng=10 ad=1.425p as=1.65p pd=11.3u ps=13.4u
XNT2 tail2 iref vss vss sg13_lv_nmos w=7.5u l=6u ng=10 ad=1.425p as=1.65p pd=11.3u ps=13.4u
XNSP eo sensep tail1 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNRP ma vcmref tail1 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNSN eo sensen tail2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNRN ma vcmref tail2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA ma ma vdd vdd sg13_lv_pmos w=18u l=2u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XPO eo ma vdd vdd sg13_lv_pmos w=18u l=2u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u

* sinks, 80 uA per side at balance
XPC sg eo vdd vdd sg13_lv_pmos w=36u l=2u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u
XND sg sg vss vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNKP kp sg vss vss sg13_lv_nmos w=24u l=1u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XNKN kn sg vss vss sg13_lv_nmos w=24u l=1u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XNCP outp vcmref kp vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XNCN outn vcmref kn vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* compensation
XCC eo vdd cap_cmim w=32u l=32u

Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_psrc psrc vss 3f
Cw_tail1 tail1 vss 2f
Cw_tail2 tail2 vss 2f
Cw_eo eo vss 2f
Cw_ma ma vss 2f
Cw_sg sg vss 3f
Cw_kp kp vss 1f
Cw_kn kn vss 1f
.ends input_servo
