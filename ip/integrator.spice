* integrator: two gm cells summed on one output pair, split loads, dividers and cmfb
.subckt integrator ap an bp bn outp outn cmo cmg vcas vtail vbp vbn vsdc vcmref vdd vss

* summing cells
XGA ap an outp outn sdcp sdcn vcas vtail vbp vdd vss gm_cell
XGB bp bn outp outn sdcp sdcn vcas vtail vbp vdd vss gm_cell

* split loads: 220 uA on vbp at gm/ID 6, 4.1 uA/um (L 1u), the rest of the 300 uA that the
* bleeds leave after the cmg share
XP1 outp vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u
XP2 outn vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u

* 80 uA on cmg at gm/ID 6, 7.9 uA/um (L 0.5u), short to keep the cmg pole high
XP3 outp cmg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XP4 outn cmg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* degeneration dividers, 2.2 Mohm each, a tenth of the output on the triode gates
* the gates sit near vsdc for the largest gate-source voltage. The differential part of the
* output cancels between the two parallel triode devices, so a larger share buys no linearity.
XRD1P vsdc sdcp vss rhigh w=0.5u l=75.5u
XRD2P sdcp outp vss rhigh w=0.5u l=680u
XRD1N vsdc sdcn vss rhigh w=0.5u l=75.5u
XRD2N sdcn outn vss rhigh w=0.5u l=680u

* compensation across the output legs, about 10 fF against about 90 fF on each gate node
* (rhigh ends, two triode gates, wire), keeps the division flat past 50 MHz; without it the pole is near 9 MHz
XCD2P sdcp outp cap_cmim w=2.4u l=2.4u
XCD2N sdcn outn cap_cmim w=2.4u l=2.4u

* common-mode sense, 300 kohm per side. The 220 fF bypasses make the sense a capacitive
* divider above 3 MHz; with 30 fF against the amplifier's input and its wiring the sense lagged
* near 12 MHz, and a common-mode current step overshot by 38 %
XRSP outp cms vss rhigh w=0.5u l=100u
XRSN outn cms vss rhigh w=0.5u l=100u
XCBP outp cms cap_cmim w=12u l=12u
XCBN outn cms cap_cmim w=12u l=12u

XA cms vcmref cmo vbn vdd vss cmfb_amp

* core unit capacitor, 0.3 pF per side
XCUP outp vss cap_cmim w=14.1u l=14.1u
XCUN outn vss cap_cmim w=14.1u l=14.1u
.ends integrator
