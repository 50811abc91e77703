* bias: gate lines from the dac current, references from a fixed copy of iref, no feedback amplifier
.subckt bias iref vtail vcas vbp vbn vsdc vcmref vdd vss

* load line: the dac output sinks its current from this diode, so vbp follows the code
* gm/ID 6, 4.1 uA/um (L 1u) as the vbp loads and bleeds; each output's 80 um of vbp devices
* against 4.6 um carries 80 % of its two tails
XPD vbp vbp vdd vdd sg13_lv_pmos w=4.6u l=1u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u

* tail line, 97 uA into half a tail device (same 5 um fingers) under a pair replica on vcmref,
* so that the replica tail works at the tail drain voltage. The tail-to-load ratio of all 28
* tails hangs on this pair and XPT, so both are four times the first copy's area.
XPT vtail vbp vdd vdd sg13_lv_pmos w=24.8u l=1u ng=4 ad=4.712p as=6.572p pd=26.32u ps=39.32u
XNTS vtail vcmref st vss sg13_lv_nmos w=75u l=0.13u ng=15 ad=15p as=15p pd=86u ps=86u
XNT st vtail vss vss sg13_lv_nmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* cmfb tail line, 27 uA into two 5 um fingers of the amplifier tail, so that the amplifier
* current follows the code and its balanced output tracks the cmg share;
* 10 % above 25 uA because the amplifier tail runs at 0.2 V drain against the diode 0.36 V
XPN vbn vbp vdd vdd sg13_lv_pmos w=6.8u l=1u ng=2 ad=1.292p as=2.312p pd=7.56u ps=14.96u
XNN vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* fixed line: 10 uA copied from the reference gate of the dac (its 0.75u/6u mirror unit, 20 fingers)
* the pmos copies run at 1 uA/um (gm/ID 13) rather than the 4.1 uA/um of vbp, for a lower
* saturation voltage under vcas at 1.14 V
XNI pref iref vss vss sg13_lv_nmos w=15u l=6u ng=20 ad=2.85p as=3.075p pd=22.6u ps=24.7u
XPI pref pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* common-mode reference: pair replica at the pair's density over a resistor, 13.3 uA from the
* fixed line. The rppd resistor sets the tail drains near 0.16 V at every code (about 9 % over
* the corners, against 45 % for rhigh). A diode here followed the threshold and put vcm at
* 0.85 V at ss_1v14_m40, and a current from the dac let the tail drains fall to 0.1 V at code 0.
XPC vcmref pref vdd vdd sg13_lv_pmos w=13.3u l=1u ng=2 ad=2.527p as=4.522p pd=14.06u ps=27.96u
XNC1 vcmref vcmref sc vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRC sc vss vss rppd w=0.5u l=24.2u

* cascode line: a cascode replica at the cascodes' density on an rppd resistor of the same
* kind as the vcmref one, so that vcas sits about 0.2 V of pair drain-source voltage above
* the tail drains at every corner. A weak-inversion diode here let it fall to 0.13 V when hot.
XPK vcas pref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNK1 vcas vcas dk vss sg13_lv_nmos w=5u l=0.26u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRK dk vss vss rppd w=0.5u l=70u

* divider bias: a long diode replica of the triode devices fed with a copy of the tail current,
* so that vsdc rises with the code and follows the threshold and mobility of the triode devices.
* The copy comes through a gm/ID 13 pmos line (pv) because the vbp line (gm/ID 6) left its
* mirror in triode above vsdc 0.9 V at 1.14 V.
XNV pv vtail vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XPV pv pv vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XPS vsdc pv vdd vdd sg13_lv_pmos w=5.5u l=1u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XNS1 vsdc vsdc ss vss sg13_lv_nmos w=0.8u l=6u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XRS ss vss vss rppd w=0.5u l=6u

* wires, 0.1 fF/um over the filter: gate lines 400 um, local nodes 20 um
Cw_vbp vbp vss 40f
Cw_vtail vtail vss 40f
Cw_vbn vbn vss 40f
Cw_vcas vcas vss 40f
Cw_vsdc vsdc vss 40f
Cw_vcmref vcmref vss 40f
Cw_sc sc vss 2f
Cw_st st vss 2f
Cw_dk dk vss 2f
Cw_ss ss vss 2f
Cw_pv pv vss 2f
Cw_pref pref vss 2f
.ends bias
