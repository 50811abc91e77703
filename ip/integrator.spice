* integrator: two gm cells summed on one output pair, split loads, dividers and cmfb
.subckt integrator ap an bp bn outp outn cmo cmg vcas vtail vbp vbn vsdc vcmref vdd vss

* summing cells
XGA ap an outp outn sdcp sdcn vcas vtail vss gm_cell
XGB bp bn outp outn sdcp sdcn vcas vtail vss gm_cell

* split loads: 320 uA on vbp at gm/ID 6, 4.1 uA/um (L 1u) for output resistance
XP1 outp vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=17.1p pd=86.08u ps=96.68u
XP2 outn vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=17.1p pd=86.08u ps=96.68u

* 80 uA on cmg at gm/ID 6, 7.9 uA/um (L 0.5u), short to keep the cmg pole high
XP3 outp cmg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XP4 outn cmg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* degeneration dividers, one third of the output to the triode gates, 3 Mohm each
* so that the fourteen dividers draw about 1.3 uA from the vsdc replica
XRD1P vsdc sdcp vss rhigh w=0.5u l=340u
XRD2P sdcp outp vss rhigh w=0.5u l=680u
XRD1N vsdc sdcn vss rhigh w=0.5u l=340u
XRD2N sdcn outn vss rhigh w=0.5u l=680u

* common-mode sense, 300 kohm per side, bypassed to keep the sense pole far above crossover
XRSP outp cms vss rhigh w=0.5u l=100u
XRSN outn cms vss rhigh w=0.5u l=100u
XCBP outp cms cap_cmim w=4.5u l=4.5u
XCBN outn cms cap_cmim w=4.5u l=4.5u

XA cms vcmref cmo vbn vdd vss cmfb_amp

* core unit capacitor, 0.3 pF per side
XCUP outp vss cap_cmim w=14.1u l=14.1u
XCUN outn vss cap_cmim w=14.1u l=14.1u
.ends integrator
