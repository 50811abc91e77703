* outgmc7: 50 MHz seventh-order linear-phase gm-C low-pass filter, P B1 B2 B3
.subckt outgmc7 inp inn outp outn vcm code0 code1 code2 code3 code4 iref vdd vss
+ vtail vcas vbp vbn vsdc vcmref

* the gate lines and the internal reference vcmref are brought out so that the tuning master
* runs on the filter's own bias. vcm is a buffered copy of vcmref, so a load on the pin
* leaves the filter's references alone.

* tuning and bias; the dac sinks the load-line current from the bias diode on vbp
XDAC iref code0 code1 code2 code3 code4 vbp vdd vss tune_dac
XBIAS iref vtail vcas vbp vbn vsdc vcmref vdd vss bias
XVCM vcmref vcm vcm iref vdd vss vcm_buffer

* input common mode held at vcmref ahead of p
XIN inp inn fp fn fp fn vcmref iref vdd vss input_servo

* sections
XP fp fn pp pn vtail vcas vbp vbn vsdc vcmref vdd vss first_order
XB1 pp pn b1p b1n b1v1p b1v1n vtail vcas vbp vbn vsdc vcmref vdd vss biquad
XB2 b1p b1n b2p b2n b2v1p b2v1n vtail vcas vbp vbn vsdc vcmref vdd vss biquad
XB3 b2p b2n outp outn b3v1p b3v1n vtail vcas vbp vbn vsdc vcmref vdd vss biquad

* integrating arrays
XCP pp pn vss cap_p
XC11 b1v1p b1v1n vss cap_b1_1
XC12 b1p b1n vss cap_b1_2
XC21 b2v1p b2v1n vss cap_b2_1
XC22 b2p b2n vss cap_b2_2
XC31 b3v1p b3v1n vss cap_b3_1
XC32 outp outn vss cap_b3_2

* routes between sections, 100 um at 0.1 fF/um
Cw_fp fp vss 10f
Cw_fn fn vss 10f
Cw_pp pp vss 10f
Cw_pn pn vss 10f
Cw_b1p b1p vss 10f
Cw_b1n b1n vss 10f
Cw_b2p b2p vss 10f
Cw_b2n b2n vss 10f
Cw_outp outp vss 10f
Cw_outn outn vss 10f

* vcm from the buffer to the pin, 200 um
Cw_vcm vcm vss 20f
.ends outgmc7
