* gm_cell: degenerated nmos pair, output-signal-controlled triode degeneration
.subckt gm_cell inp inn outp outn sdcp sdcn vcas vtail vss

* input pair, gm/ID 24 at 0.79 uA/um (L 0.13u): 200 uA per side, lowest gate load for gm1 = 4.8 mS
XM1 dn inp sp vss sg13_lv_nmos w=250u l=0.13u ng=50 ad=47.5p as=49p pd=269u ps=279.6u
XM2 dp inn sn vss sg13_lv_nmos w=250u l=0.13u ng=50 ad=47.5p as=49p pd=269u ps=279.6u

* cascodes, gm/ID 16 at 4.1 uA/um (L 0.26u): the short pair alone has a gain near 14
XMC1 outn vcas dn vss sg13_lv_nmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
XMC2 outp vcas dp vss sg13_lv_nmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* triode degeneration, long channel for a 0.2 V threshold; 4 um puts Gm at 0.85 mS near code 12
* with vsdc about 0.9 V, leaving room up to vdd - 0.15 V when hot
XMR1 sp sdcp sn vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMR2 sn sdcn sp vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* tails, gm/ID 20 at 1.26 uA/um (L 0.5u): saturated down to 0.1 V drain
XMT1 sp vtail vss vss sg13_lv_nmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
XMT2 sn vtail vss vss sg13_lv_nmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
.ends gm_cell
