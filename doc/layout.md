# Drawn integrator core

The integrator core (ip/integrator.spice with ip/gm_cell.spice and ip/cmfb_amp.spice) is drawn by `layout/integrator.py`, which `make layout` runs. Every device is a PCell of the kit's SG13_dev library (nmos, pmos, rhigh, cmim, ptap1, ntap1), made one at a time by the klayout module of `$PYTHON_EXE`. Placement, wires and vias are the script's own, written with gdstk into build/layout/integrator.gds. The device sizes stand in one table at the top of the script and must match the schematic, which LVS checks. Positions follow from the sizes, so a change of width, finger count or length only needs a new table entry and a new `make layout`.

![integrator core](integrator_layout.png)

## Floorplan

The lower level holds the divider array and the two gm cells, each between ptap1 columns. The upper level holds the sense resistors with their bypass capacitors, the PMOS loads, the cmfb amplifier and the two 0.3 pF core capacitors.

| group | arrangement |
|---|---|
| input pairs | two pieces of 25 fingers per device in a cross-quad of two rows, with a shorted dummy at each row end |
| triode pairs | one piece of four fingers in ABBA between the sources, dummies at both ends |
| cascodes | pieces of two fingers in ABBAABBA, dummies at both ends |
| tails | two rows of drains in ABBA and BAAB on shared vss sources, dummy fingers at both ends |
| split loads | the vbp loads in two rows as the tails, the cmg loads beside each other in one piece, in one NWell between ntap1 columns |
| dividers | 9 and 18 equal rhigh pieces per side, the sides interleaved ABBA and each side's legs spread along it, two dummies at each end |
| sense resistors | four pieces per side in ABBA, two dummies at each end, bypass capacitors beside them |
| cmfb amplifier | tail and a common-centroid pair (ABBA fingers on a shared source) between ptap1 columns, diode loads in their NWell above |
| core capacitors | one cap_cmim of 14.1 um per side, the top plate taken out on TopMetal1 |

The legs of the n side run the other way along the divider and sense arrays, so that the ends on outp and outn lie far apart. Series pieces are joined on Metal2 rows below and above each array. LVS merges them back into one resistor and drops every dummy, whose terminals are all on one net.

## Wiring

Each row of transistors carries its source and drain straps on Metal2 over the active, with a rail strap between the two signal halves, and its gate straps on Metal2 above the poly bars. Each net of a group runs on one Metal3 trunk over the straps that it serves. Metal4 buses join the groups of a level, and Metal5 risers join outp, vss and outn between the levels. A via array is placed wherever two metals of one net overlap.

| port | label |
|---|---|
| ap, an, bp, bn | Metal3 trunks of the input pairs |
| outp, outn, vcas, vtail, vsdc, vss | Metal4 buses of the lower level |
| vdd | Metal4 bus of the upper level |
| vbp, cmg | Metal3 trunks of the loads |
| cmo, vcmref, vbn | Metal3 trunks of the cmfb amplifier |

## Substrate ties

Three ptap1 columns stand beside the NMOS rows of the two gm cells, and two beside the cmfb amplifier. Every N+ active lies within 20 um of a tie (the kit's LU.b). The planted fault tests/faults/substrate_ties_removed.patch leaves out the gm cells' columns. Their rows then lie more than 20 um from the cmfb amplifier's ties, and signoff's drc reports LU.b.

## Sign-off

`signoff/integrator.toml` (kind analog) runs the kit's DRC decks, LVS against the three schematic files, the capacitance-only extraction and the `core_gain` bench on the extracted netlist at the four corners. The bench includes the bias, the DAC and the arrays itself, because they are no cells of that configuration, and probes the integrator's ports only. It solves with KLU: the default solver took more than 15 minutes for one operating point of the eight extracted integrators of the bench, KLU 22 s.

The figures come from `signoff run -j 1 signoff/integrator.toml` on the layout that the committed script draws, with the schematic values from `signoff sim signoff/integrator.toml core_gain --schematic` at ss_1v14_85 and the CI sign-off run of README.md elsewhere.

| figure | extracted layout | schematic |
|---|---|---|
| area (um2) | 9449.3 | |
| wiring capacitance (fF) | 1448 | |
| DRC, LVS | no violation; 35 devices and 16 ports match | |
| loaded DC gain, tt_1v20_27 (dB) | 29.40 | 29.39 |
| loaded DC gain, ss_1v14_m40 (dB) | 29.12 | 29.12 |
| loaded DC gain, ss_1v14_85 (dB) | 25.90 | 25.90 |
| loaded DC gain, ff_1v26_85 (dB) | 27.63 | 27.63 |
| Gm at the chosen code, tt_1v20_27 (mS) | 0.856 | |
| Gm lag at 116 MHz, tt_1v20_27 (degrees) | 5.72 | 4.8 |
| Gm lag at 116 MHz, ss_1v14_85 (degrees) | 4.96 | 4.21 |

The gain at ss_1v14_85 misses 26 dB on the schematic too, so it is the circuit's and stands in signoff/pending. The layout adds about 0.8 degrees of Gm lag. The extraction puts 37 fF between each pair drain and its source, about 100 fF on each source node and 115 to 121 fF on each output, of which 7.7 fF lie between outp and outn.

## The whole filter with the extracted core

With integrator in place of gm_cell and cmfb_amp in signoff/outgmc7.toml (its layout, the three schematic files and `parasitics = "c"`) and KLU in its options, `signoff sim` at tt_1v20_27 gave a cutoff of 49.59 MHz at code 10 (2 min) and a function gain of -1.35 dB at code 10 (5.5 min), against 50.34 MHz and -1.33 dB at code 12 on the schematic. The gain bench gave the same figures as `core_gain`. signoff renames a probe of a cell instantiated in the deck itself (v(xi1.xga.sp) in gain.sp), but not one below another subcircuit. So function.sp (its 28 tail probes) and startup.sp (its save list and 28 tail probes) must probe v(xdut.xb3.xi1.xga_sp) in place of v(xdut.xb3.xi1.xga.sp) once the core is extracted there. The noise bench cannot take KLU, so that configuration needs it per bench.
