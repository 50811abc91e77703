* cmfb_amp: common-mode error amplifier with diode loads
.subckt cmfb_amp sense ref out vbn vdd vss

* pair, gm/ID 20 (L 0.26u): 25 uA per side at code 13, wide for loop gain at the end codes
XMA da sense st vss sg13_lv_nmos w=12u l=0.26u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMB out ref st vss sg13_lv_nmos w=12u l=0.26u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* diode loads, same density as the split loads (gm/ID 6, L 0.5u) so cmg mirrors 3.2:1
* a diode output keeps the second pole near 300 MHz, above the loop crossover
XPA da da vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u
XPB out out vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u

* tail, 50 uA at code 13 from a copy of the dac current (L 0.5u, gm/ID 16)
XMT st vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
.ends cmfb_amp
