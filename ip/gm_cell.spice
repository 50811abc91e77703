* gm_cell: degenerated nmos pair, output-signal-controlled triode degeneration
.subckt gm_cell inp inn outp outn sdcp sdcn vcas vtail vbp vdd vss

* input pair, gm/ID 22 at 1.3 uA/um (L 0.13u): 200 uA per side. Narrower than the gm/ID peak
* so that its vgs leaves room for the pair and the cascode above the tail at ff_1v26_85
XM1 dn inp sp vss sg13_lv_nmos w=150u l=0.13u ng=30 ad=28.5p as=30p pd=161.4u ps=172u
XM2 dp inn sn vss sg13_lv_nmos w=150u l=0.13u ng=30 ad=28.5p as=30p pd=161.4u ps=172u

* cascodes, gm/ID 20 at 1.75 uA/um (L 0.26u): the short pair alone has a gain near 14
XMC1 outn vcas dn vss sg13_lv_nmos w=72u l=0.26u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u
XMC2 outp vcas dp vss sg13_lv_nmos w=72u l=0.26u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u

* current bleed, a quarter of the pair current at the load density (L 1u, on vbp), so that the
* cascodes and loads that set the output conductance carry less than the pair that sets gm.
* More bleed leaves the cascodes less current than the 128 uA peak of a 300 mVppd input
XB1 dn vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XB2 dp vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* triode degeneration (L 0.5u); 5.2 um puts Gm at 0.85 mS with vsdc near 0.75 V at tt, which
* leaves vsdc below vdd - 0.15 V at ss_1v14_85 code 31
XMR1 sp sdcp sn vss sg13_lv_nmos w=5.2u l=0.5u ng=2 ad=0.988p as=1.768p pd=5.96u ps=11.76u
XMR2 sn sdcn sp vss sg13_lv_nmos w=5.2u l=0.5u ng=2 ad=0.988p as=1.768p pd=5.96u ps=11.76u

* tails, gm/ID 20 at 1.26 uA/um (L 0.5u): saturated down to 0.1 V drain
XMT1 sp vtail vss vss sg13_lv_nmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
XMT2 sn vtail vss vss sg13_lv_nmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
.ends gm_cell
