* negative_conductance: self-limiting cross-coupled pairs over rppd loss on both master nodes
.subckt negative_conductance ap an bp bn vcmref en vdd vss

* enable
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fixed line: a copy of the vcmref stack (pair density on the same rppd) carries the 13.3 uA of
* the bias's fixed line at every code, because the amplitude rows span a 2.3:1 tail current
* between codes 0 and 31
XNR dr vcmref sr vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRR sr vss vss rppd w=0.5u l=24.2u
XSR pf enb dr vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPF pf pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPU pf en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPN nf pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNF nf nf vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XND nf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* loss, differential only; the taps float so that the common mode stays with the cmfb
XLA1 ap ca vss rppd w=1u l=24u
XLA2 ca an vss rppd w=1u l=24u
XLB1 bp cb vss rppd w=1u l=24u
XLB2 cb bn vss rppd w=1u l=24u

* pairs in weak inversion (0.3 uA/um), where gm/ID is highest and the limit is set by kT/q
XMA1 ap an sa vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u
XMA2 an ap sa vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u
XTA sa nf vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMB1 bp bn sb vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u
XMB2 bn bp sb vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u
XTB sb nf vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* wires, 0.1 fF/um
Cw_enb enb vss 1f
Cw_dr dr vss 1f
Cw_sr sr vss 1f
Cw_pf pf vss 4f
Cw_nf nf vss 4f
Cw_ca ca vss 3f
Cw_cb cb vss 3f
Cw_sa sa vss 1f
Cw_sb sb vss 1f
.ends negative_conductance
