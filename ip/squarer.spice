* squarer: continuous comparator and inverters from one master output pair to a cmos clock
.subckt squarer inp inn out en vdd vss

* enable
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bias, 7.5 uA from 87 kohm; no bias line reaches the squarer, and its speed needs no precision
XSB rb enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRB rb nb vss rhigh w=0.5u l=32u
XNB nb nb vss vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XNBD nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* first stage, diode loads: a gain near 2 with the same small load on both inputs, so that
* the master's two outputs see equal capacitance
XM1 o1n inp s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XM2 o1p inn s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XT1 s1 nb vss vss sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XL1 o1n o1n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XL2 o1p o1p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* second stage, mirror load
XM3 o2m o1p s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM4 o2 o1n s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XT2 s2 nb vss vss sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XP3 o2m o2m vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XP4 o2 o2m vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* clock drivers; the nand holds out low while en is low and leaves the idle comparator
* with no static path
XI1N x1 o2 xs vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI1E xs en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI1P x1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI1Q x1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI2N out x1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI2P out x1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wires, 0.1 fF/um
Cw_enb enb vss 1f
Cw_rb rb vss 1f
Cw_nb nb vss 2f
Cw_s1 s1 vss 1f
Cw_o1n o1n vss 1f
Cw_o1p o1p vss 1f
Cw_s2 s2 vss 1f
Cw_o2m o2m vss 1f
Cw_o2 o2 vss 1f
Cw_x1 x1 vss 1f
Cw_xs xs vss 1f
.ends squarer
