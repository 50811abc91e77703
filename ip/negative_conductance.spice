* negative_conductance: hard-limiting negative conductance over rppd loss on both master nodes
.subckt negative_conductance ap an bp bn vcmref en vdd vss

* enable
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fixed line: a copy of the vcmref stack (pair density on the same rppd) carries the 13.3 uA of
* the bias's fixed line at every code. A tail from the code would move the amplitude 2.3:1
* between codes 0 and 31.
* The switch sits under the replica, not above it: in series with the pmos diode it had
* 0.5 V of gate drive at ss_1v14_m40 and starved the line to half its current.
XSR sr en ss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNR pf vcmref sr vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRR ss vss vss rppd w=0.5u l=24.2u
XPF pf pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPU pf en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPN nf pf vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNF nf nf vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XND nf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

XA ap an ca nf pf en vdd vss negative_conductance_half
XB bp bn cb nf pf en vdd vss negative_conductance_half

* wires, 0.1 fF/um
Cw_enb enb vss 1f
Cw_ss ss vss 1f
Cw_sr sr vss 1f
Cw_pf pf vss 4f
Cw_nf nf vss 4f
.ends negative_conductance

.subckt negative_conductance_half p n c nf pf en vdd vss

* loss, 1.43 kohm per side, differential only; the tap floats so that the cmfb keeps the
* common mode
XL1 p c vss rppd w=2u l=11u
XL2 c n vss rppd w=2u l=11u

* preamplifier, gain near 3.5. A plain cross-coupled pair at 100 mV peak gives at most about
* 1.5 times the loss in small signal, so the switching pair needs gate drive above the node swing
XP1 gp p sp vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u
XP2 gn n sp vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u
XPT sp nf vss vss sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XR1 gp vdd vss rppd w=1u l=19u
XR2 gn vdd vss rppd w=1u l=19u

* ac coupling, so that the switching gates rest on the node's own common mode; the 7 MHz
* high-pass lead offsets part of the preamplifier's lag at 50 MHz
XC1 gp xp cap_cmim w=11.5u l=11.5u
XC2 gn xn cap_cmim w=11.5u l=11.5u
XB1 xp c vss rppd w=0.5u l=190u
XB2 xn c vss rppd w=0.5u l=190u

* switching pair, 53 uA in weak inversion
XO1 p xp so vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=14.6p pd=64.56u ps=77.12u
XO2 n xn so vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=14.6p pd=64.56u ps=77.12u
XOT so nf st vss sg13_lv_nmos w=40u l=1u ng=8 ad=7.6p as=9.2p pd=43.04u ps=51.88u
* while off, the pair's gates rest on the held nodes, and the lone tail leaked enough at
* ff_1v26_85 to pull vcmref down by about 10 mV
XOE st en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* the switching pair's current returned to the node, so that the integrators' cmfb need not
* carry it; without it their operating point moved and the master ran 2.5 % fast
XS1 p pf vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u
XS2 n pf vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.1p pd=21.52u ps=28.04u

* wires, 0.1 fF/um
Cw_c c vss 3f
Cw_sp sp vss 1f
Cw_so so vss 1f
Cw_st st vss 1f
Cw_gp gp vss 2f
Cw_gn gn vss 2f
Cw_xp xp vss 1f
Cw_xn xn vss 1f
.ends negative_conductance_half
