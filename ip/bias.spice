* bias: gate lines and references from the dac current, no feedback amplifier
.subckt bias vtail vcas vbp vbn vsdc vcmref vdd vss

* load line: the dac output sinks its current from this diode, so vbp follows the code
* gm/ID 6, 4.1 uA/um (L 1u) as the vbp loads; 80 um / 4.6 um puts 80 % of the tail current on vbp
XPD vbp vbp vdd vdd sg13_lv_pmos w=4.6u l=1u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u

* tail line, 20 uA into a diode one tenth of a tail device
XPT vtail vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNT vtail vtail vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* cmfb tail line, 13.7 uA into one 5 um finger of the amplifier tail, so the amplifier current
* follows the code and its balanced output tracks the cmg share;
* 10 % above 12.5 uA because the amplifier tail runs at 0.2 V drain against the diode 0.36 V
XPN vbn vbp vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XNN vbn vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* common-mode reference: pair replica on a tail replica diode, 10 uA
* the tail replica runs at an eighth of the tail density, so the tail drains sit near 0.2 V by design
XPC vcmref vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNC1 vcmref vcmref sc vss sg13_lv_nmos w=12.5u l=0.13u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XNC2 sc sc vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* cascode line: tail replica, a wide diode for the pair drain-source voltage, cascode replica
XPK vcas vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNK1 vcas vcas dk vss sg13_lv_nmos w=4.8u l=0.26u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u
XNK2 dk dk sk vss sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XNK3 sk sk vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* divider bias: triode replica as a diode on a tail replica, 10 uA, rises with the code so Rs falls as gm1 rises
XPS vsdc vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNS1 vsdc vsdc ss vss sg13_lv_nmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS2 ss ss vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* wires, 0.1 fF/um over the filter: gate lines 400 um, local nodes 20 um
Cw_vbp vbp vss 40f
Cw_vtail vtail vss 40f
Cw_vbn vbn vss 40f
Cw_vcas vcas vss 40f
Cw_vsdc vsdc vss 40f
Cw_vcmref vcmref vss 40f
Cw_sc sc vss 2f
Cw_dk dk vss 2f
Cw_sk sk vss 2f
Cw_ss ss vss 2f
.ends bias
