* negative_conductance: cross-coupled pairs on both master nodes under an amplitude loop
.subckt negative_conductance ap an bp bn vcmref en vdd vss

* enable
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fixed line: a copy of the vcmref stack (pair density on the same rppd) gives the 13.3 uA of
* the bias's fixed line whatever the code; the switch in its drain turns it off with en
XNR dr vcmref sr vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRR sr vss vss rppd w=0.5u l=24.2u
XSR pf enb dr vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPF pf pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPU pf en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPN nf pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNF nf nf vss vss sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XND nf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* loss, 150 uS per side, more than the excess phase of the integrators gives at any code, so
* that the loop can always take the negative conductance down; the taps are the common modes
XLA1 ap ca vss rppd w=1u l=25.3u
XLA2 ca an vss rppd w=1u l=25.3u
XLB1 bp cb vss rppd w=1u l=25.3u
XLB2 cb bn vss rppd w=1u l=25.3u

* amplitude reference: 6.65 uA through 2 x 5.8 kohm around each common mode, about 90 mV.
* The source and sink currents differ by a few percent, and the difference shifts the reference
* common mode, which the detector reads as amplitude; the 22 um length was set by simulation
XPA rap pf vdd vdd sg13_lv_pmos w=5u l=1u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XRA1 rap ca vss rppd w=1u l=22u
XRA2 ca ran vss rppd w=1u l=22u
XNA ran nf vss vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XPB rbp pf vdd vdd sg13_lv_pmos w=5u l=1u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XRB1 rbp cb vss rppd w=1u l=22u
XRB2 cb rbn vss rppd w=1u l=22u
XNB rbn nf vss vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u

* detector: four gates on the outputs against four on the reference share one tail. In weak
* inversion (0.2 uA/um) the sum over both quadrature pairs barely ripples. L 0.5u because at
* 0.13u the 0.2 V between d1 and d2 added about 15 % of amplitude through the drain
XDS1 d1 ap s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDS2 d1 an s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDS3 d1 bp s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDS4 d1 bn s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDR1 d2 rap s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDR2 d2 ran s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDR3 d2 rbp s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDR4 d2 rbn s vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XDT s nf vss vss sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XDP2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XDP1 d1 d2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* loop filter, zero near 60 ns; d1 waits at vdd while en is low, so the negative conductance
* starts at its largest and the detector pulls it down
XRZ d1 z vss rhigh w=0.5u l=88u
XCZ z vss cap_cmim w=12.9u l=12.9u
XCP d1 vss cap_cmim w=8u l=8u
XDD d1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* negative conductance, moderate inversion. The long tails bound the current at start and
* put d1 near d2 when settled
XMA1 ap an sa vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMA2 an ap sa vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XTA sa d1 ts vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB1 bp bn sb vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMB2 bn bp sb vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XTB sb d1 ts vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* d1 waits high while en is low, so the tails need a switch of their own
XTS ts en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wires, 0.1 fF/um
Cw_enb enb vss 1f
Cw_dr dr vss 1f
Cw_sr sr vss 1f
Cw_pf pf vss 4f
Cw_nf nf vss 4f
Cw_ca ca vss 3f
Cw_cb cb vss 3f
Cw_rap rap vss 2f
Cw_ran ran vss 2f
Cw_rbp rbp vss 2f
Cw_rbn rbn vss 2f
Cw_s s vss 2f
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 1f
Cw_z z vss 1f
Cw_sa sa vss 1f
Cw_sb sb vss 1f
Cw_ts ts vss 1f
.ends negative_conductance
