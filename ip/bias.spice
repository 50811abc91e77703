* bias: gate lines from the dac current, references from a fixed copy of iref, no feedback amplifier
.subckt bias iref vtail vcas vbp vbn vsdc vcmref vdd vss

* load line: the dac output sinks its current from this diode, so vbp follows the code
* gm/ID 6, 4.1 uA/um (L 1u) as the vbp loads; 80 um / 4.6 um puts 80 % of the tail current on vbp
XPD vbp vbp vdd vdd sg13_lv_pmos w=4.6u l=1u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u

* tail line, 25 uA into one eighth of a tail device (same 5 um fingers) under a pair replica on vcmref, so the replica
* tail works at the tail drain voltage; a plain diode sat 0.1 V higher and the tails lost up to
* 10 % against the vbp loads at the end codes
XPT vtail vbp vdd vdd sg13_lv_pmos w=6.2u l=1u ng=1 ad=2.108p as=2.108p pd=13.08u ps=13.08u
XNTS vtail vcmref st vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
XNT st vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* cmfb tail line, 13.7 uA into one 5 um finger of the amplifier tail, so the amplifier current
* follows the code and its balanced output tracks the cmg share;
* 10 % above 12.5 uA because the amplifier tail runs at 0.2 V drain against the diode 0.36 V
XPN vbn vbp vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNN vbn vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* fixed line: 10 uA copied from the reference gate of the dac (its 0.75u/6u mirror unit, 20 fingers)
XNI pref iref vss vss sg13_lv_nmos w=15u l=6u ng=20 ad=2.85p as=3.075p pd=22.6u ps=24.7u
XPI pref pref vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* common-mode reference: pair replica over a resistor, 10 uA from the fixed line
* the rppd resistor sets the tail drains near 0.2 V at every code (about 9 % over the corners,
* against 45 % for rhigh). A diode here followed the threshold and put vcm at 0.85 V at ss_1v14_m40,
* and a current from the dac let the tail drains fall to 0.1 V at code 0.
XPC vcmref pref vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNC1 vcmref vcmref sc vss sg13_lv_nmos w=12.5u l=0.13u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XRC sc vss vss rppd w=0.5u l=39u

* cascode line from the fixed line: tail-drain resistor, a wide diode for the pair drain-source voltage,
* cascode replica
XPK vcas pref vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNK1 vcas vcas dk vss sg13_lv_nmos w=4.8u l=0.26u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
XNK2 dk dk sk vss sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XRK sk vss vss rppd w=0.5u l=39u

* divider bias: triode replica as a diode on a resistor, 10 uA; rises with the code so Rs falls as gm1 rises
* a 30 um resistor keeps vsdc at or below vdd - 0.15 V at code 31 on the slow corners, where XPS
* runs out of headroom; the triode width takes up the lower gate voltage at the typical code
XPS vsdc vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNS1 vsdc vsdc ss vss sg13_lv_nmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRS ss vss vss rppd w=0.5u l=30u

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
Cw_sk sk vss 2f
Cw_ss ss vss 2f
Cw_pref pref vss 2f
.ends bias
