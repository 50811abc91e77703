# Drawn integrator core

The integrator core (ip/integrator.spice with ip/gm_cell.spice and ip/cmfb_amp.spice) is drawn by `layout/integrator.py`, which `make layout` runs. Every device is a PCell of the kit's SG13_dev library (nmos, pmos, rhigh, cmim, ptap1, ntap1), made one at a time by the klayout module of `$PYTHON_EXE`. Placement, wires and vias are the script's own, written with gdstk into build/layout/integrator.gds. The device sizes stand in one table at the top of the script and must match the schematic, which LVS checks. Positions follow from the sizes, so a change of width, finger count or length only needs a new table entry and a new `make layout`.

![integrator core](integrator_layout.png)

## Floorplan

The lower level holds the divider array, the two gm cells and the two compensation capacitors. Each gm cell stands between ptap1 columns, with its two current bleeds in a PMOS row just above its cascodes, in an NWell between ntap1 columns. The compensation capacitors stand right of the second gm cell. The upper level holds the sense resistors with their bypass capacitors, the PMOS loads, the cmfb amplifier and the two 0.3 pF core capacitors.

| group | arrangement |
|---|---|
| input pairs | two pieces of 15 fingers per device in a cross-quad of two rows, with a shorted dummy at each row end |
| triode pairs | one piece of four fingers in ABBA between the sources, dummies at both ends |
| cascodes | pieces of two fingers in ABBAABBAABBA, dummies at both ends |
| bleeds | one row of drains in ABBA on shared vdd sources, dummy fingers at both ends, above the cascodes |
| tails | two rows of drains in ABBA and BAAB on shared vss sources, dummy fingers at both ends |
| split loads | the vbp loads in two rows as the tails, the cmg loads beside each other in one piece, in one NWell between ntap1 columns |
| dividers | 2 and 18 equal rhigh pieces of 37.78 um per side, the sides interleaved ABBA and each side's legs spread along it, two dummies at each end |
| compensation capacitors | one cap_cmim of 2.4 um per side, top plate on sdcp or sdcn, bottom plate on outp or outn |
| sense resistors | four pieces per side in ABBA, two dummies at each end, bypass capacitors of 12 um beside them |
| cmfb amplifier | tail and a common-centroid pair (ABBA fingers on a shared source) between ptap1 columns, diode loads in their NWell above |
| core capacitors | one cap_cmim of 14.1 um per side, the top plate taken out on TopMetal1 |

Every divider piece has the same length, because neighbouring rhigh pieces of unequal length violate Sal.d. The short legs are therefore drawn as 2 x 37.78 um (75.56 um against 75.5 um in the schematic), which lies well within the 1 % that LVS allows.

The legs of the n side run the other way along the divider and sense arrays, so that the ends on outp and outn lie far apart. Series pieces are joined on Metal2 rows below and above each array. LVS merges them back into one resistor and drops every dummy, whose terminals are all on one net.

## Wiring

Each row of transistors carries its source and drain straps on Metal2 over the active, with a rail strap between the two signal halves, and its gate straps on Metal2 above the poly bars. Each net of a group runs on one Metal3 trunk over the straps that it serves. The pair drains (the cascode sources) run on their trunks from the pair rows through the cascode row to the bleed row, which keeps the bleed drains short. Metal4 buses join the groups of a level, and Metal5 risers join outp, vss, outn, vbp and vdd between the levels. A via array is placed wherever two metals of one net overlap. The compensation capacitors reach the sdcp and sdcn buses and the outp and outn buses on Metal3.

| port | label |
|---|---|
| ap, an, bp, bn | Metal3 trunks of the input pairs |
| outp, outn, vcas, vtail, vsdc, vss | Metal4 buses of the lower level |
| vdd | Metal4 bus of the upper level |
| vbp, cmg | Metal3 trunks of the loads |
| cmo, vcmref, vbn | Metal3 trunks of the cmfb amplifier |

## Substrate ties

Three ptap1 columns stand beside the NMOS rows of the two gm cells, and two beside the cmfb amplifier. Every N+ active lies within 20 um of a tie (the kit's LU.b). The planted fault tests/faults/substrate_ties_removed.patch leaves out the gm cells' ptap1 columns. Their rows then lie more than 20 um from the cmfb amplifier's ties, and signoff's drc reports LU.b (35 places in the CI run above).

## Simulation netlist

Magic extracts every gate finger as a device of its own and leaves each rhigh body as a floating node held by a 1e15 ohm resistor. `make pex` therefore runs `signoff extract` for Magic's netlist (build/extracted/integrator.spice) and then `layout/merge_fingers.py`, which merges the parallel fingers, drops the floating bodies with their capacitors, joins the pieces of each rhigh resistor into one and drops the shorted dummies, into build/extracted/integrator_merged.spice. A node that joins two rhigh pieces and nothing else is removed, and each capacitor on it is split in halves between the two ends of its resistor. Both configurations name that file as the core's extracted netlist through their `merged` variable. `signoff extract` copies a cell's own extracted netlist in place of Magic's, so `make pex` clears the variable (`-D merged=`) to get Magic's netlist. A layout change needs `make layout pex` before a sign-off, and so does a planted fault that changes the layout and is judged by simulation.

On the committed layout the merge gives 402 fingers in 34 MOS devices, and 56 rhigh pieces in the 6 resistors of the schematic. It drops 56 floating bodies with 230.4 fF and 13 shorted dummies (5 MOS groups and 8 rhigh pieces), which leaves 1168.8 fF of Magic's 1402.6 fF (`make pex` on commit a1b16d5). The figures in the table below were taken on an earlier layout (commit 77bec31), before the series pieces were joined. Joining them cut the time of one filter transient from 44 s to 28 s against 19 s on the schematic (a scratch deck of the cmfb step at tt_1v20_27). The kit's PSP cards divide the outer fringe capacitance (cfrw) by ng, so a merged device carries less gate fringe than its fingers simulated one by one. The schematic describes its devices with ng as well, so the merged netlist is the one to compare with it. `signoff sim signoff/integrator.toml core_gain --corner tt_1v20_27`, with `-D merged=` naming each netlist (empty for Magic's) and with klu added to the options for the KLU rows, gave these figures, two runs at a time:

| netlist | solver | run time | Gm lag at 116 MHz (degrees) |
|---|---|---|---|
| merged | default | 62 s | 3.56 |
| merged | KLU | 41 s | 3.56 |
| merged, floating bodies kept | KLU | 38 s | 3.56 |
| merged, floating bodies kept | default | no result after 10 min (3 of 17 operating points) | |
| Magic's, fingers kept, floating bodies dropped | KLU | 3 min 51 s | 4.85 |
| Magic's | KLU | 3 min 37 s | 4.85 |
| Magic's, fingers kept, floating bodies dropped | default | no result after 10 min | |
| schematic | default | 26 s | 3.89 |

The loaded gain (31.21 dB), the code (13) and Gm (0.847 mS) were the same in every case. With KLU the run time follows the finger count, and the floating bodies change neither the figures nor the time. The default solver needs both the merge and the dropped bodies, and with either left out it stalled in gmin stepping. Every operating point of the bench went through gmin stepping, on the schematic as well. KLU is not needed on the merged netlist, so the configuration leaves it out, since it breaks `.noise`.

## Sign-off

`signoff/integrator.toml` (kind analog) runs the kit's DRC decks, LVS against the three schematic files, the match of the merged netlist, and the `core_gain` bench on it at the four corners. The bench includes the bias, the DAC and the arrays itself, because they are no cells of that configuration, and probes the integrator's ports only.

The extracted figures come from the CI run of commit a1b16d5 (`.ci/run`, which runs `make layout pex` and then `signoff run signoff/integrator.toml`), which ended in SIGNOFF PASS. The schematic figures come from `signoff sim signoff/integrator.toml core_gain --schematic` at each corner on the same commit; the core's schematic carries no wire loads. The bench picks the code whose Gm lies nearest the design Gm of 0.85 mS, so its codes differ from the filter's; the gain bench of signoff/outgmc7.toml measures at the filter's own code.

| figure | extracted layout | schematic |
|---|---|---|
| area (um2) | 10484 | |
| wiring capacitance of the merged netlist (fF) | 1168.8 | |
| DRC, LVS | no violation; match | |
| loaded DC gain, tt_1v20_27 (dB) | 30.58 | 30.58 |
| loaded DC gain, ss_1v14_m40 (dB) | 29.73 | 29.74 |
| loaded DC gain, ss_1v14_85 (dB) | 28.30 | 28.30 |
| loaded DC gain, ff_1v26_85 (dB) | 29.11 | 29.11 |
| code, tt / ss_1v14_m40 / ss_1v14_85 / ff_1v26_85 | 13 / 13 / 18 / 16 | 13 / 13 / 18 / 16 |
| Gm at the chosen code, tt_1v20_27 (mS) | 0.858 | 0.858 |
| Gm lag at 116 MHz, tt_1v20_27 (degrees) | 3.08 | 3.48 |
| Gm lag at 116 MHz, ss_1v14_m40 (degrees) | 2.46 | 3.02 |
| Gm lag at 116 MHz, ss_1v14_85 (degrees) | 2.99 | 3.37 |
| Gm lag at 116 MHz, ff_1v26_85 (degrees) | 3.21 | 3.61 |

On the earlier layout of commit 77bec31, the extraction put 26 fF between each pair drain and its source, 74 to 78 fF on each pair drain, 88 fF on each source node, 39 to 40 fF on sdcp and sdcn and 112 to 116 fF on each output, of which 8.2 fF lay between outp and outn. It also put 11.3 fF between each pair drain and the output of its cascode (the adjacent straps of the cascode row). That capacitance carries the drain current past the cascode at high frequency, which is the likely reason why the extracted Gm lags less than the schematic's.

## The whole filter with the extracted core

signoff/outgmc7.toml lists the integrator with its layout and the same merged netlist, so every filter bench simulates the extracted core at all seven positions, with the bias, the DAC and the arrays on their schematics. signoff renames a probe of a cell instantiated in the deck itself, but not one below another subcircuit, so function.sp and startup.sp probe the core's flat net names (v(xdut.xb3.xi1.xga_sp)). The arrays are solved from the admittance bench on the extracted core (`make admittance arrays`). The planted fault tests/faults/cmfb_inputs_swapped.patch swaps the cmfb amplifier's inputs in the schematic and in the layout script alike, and its fault entry rebuilds the layout and the merged netlist (`build = "make layout pex"`). The patched layout passes DRC and LVS against the patched schematic.
