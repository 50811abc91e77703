* master: quadrature oscillator of two integrators on copies of the filter's gate lines
.subckt master outp outn outqp outqn en vtail vcas vbp vbn vsdc vcmref vdd vss

* enable; enb and enh also swing the start capacitors
XEN1 enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XEP1 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XEN2 enh enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XEP2 enh enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gate-line copies through transmission gates, pulled to their off levels when en is low;
* 2 kohm against the 5 pF of the eight tails settles vtail_m in about 10 ns
XTN vtail enh vtail_m vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTP vtail enb vtail_m vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTD vtail_m enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKN vcas enh vcas_m vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XKP vcas enb vcas_m vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKD vcas_m enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN vbn enh vbn_m vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNP vbn enb vbn_m vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XND vbn_m enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBN vbp enh vbp_m vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBP vbp enb vbp_m vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBU vbp_m enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* loop: both cells of each integrator on the other's outputs, one inversion
XI1 outqp outqn outqp outqn outp outn cm1 cm1 vcas_m vtail_m vbp_m vbn_m vsdc vcmref vdd vss integrator
XI2 outn outp outn outp outqp outqn cm2 cm2 vcas_m vtail_m vbp_m vbn_m vsdc vcmref vdd vss integrator
XCI outp outn vss cap_master
XCQ outqp outqn vss cap_master
XNC outp outn outqp outqn vcmref en vdd vss negative_conductance

* outputs held at vcmref while off, so that the dividers keep drawing from vsdc
XH1 outp enb vcmref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH2 outn enb vcmref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH3 outqp enb vcmref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH4 outqn enb vcmref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start: the en edge steps 300 fF on each output in opposite directions, about 65 mV
* differential on each pair, so the loop never waits for noise that a simulator lacks
XK1 outp enb cap_cmim w=14.1u l=14.1u
XK2 outn enh cap_cmim w=14.1u l=14.1u
XK3 outqp enb cap_cmim w=14.1u l=14.1u
XK4 outqn enh cap_cmim w=14.1u l=14.1u

* wires, 0.1 fF/um: outputs 150 um, gate lines 300 um, enables 200 um
Cw_outp outp vss 15f
Cw_outn outn vss 15f
Cw_outqp outqp vss 15f
Cw_outqn outqn vss 15f
Cw_vtail_m vtail_m vss 30f
Cw_vcas_m vcas_m vss 30f
Cw_vbn_m vbn_m vss 30f
Cw_vbp_m vbp_m vss 30f
Cw_enb enb vss 20f
Cw_enh enh vss 20f
Cw_cm1 cm1 vss 2f
Cw_cm2 cm2 vss 2f
.ends master
