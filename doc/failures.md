# Design failures

Each entry is a failure met while building the first transistor cut, with its cause and fix. Every figure is from the schematic, at tt_1v20_27 unless a corner is named. They come from `signoff sim` runs of the benches named, from scratch ngspice decks of one integrator with ideal bias sources (the node admittance and gain figures of the first two entries), which are not committed, and from the CI sign-off run that README.md names.

## Loaded gain near 26 dB with an uncascoded short pair

The first gm cell put the pair drains (L 0.13 um) straight on the outputs. The node admittance run gave 84 uS per side against Gm 0.88 mS, a loaded gain of 21 (26.4 dB), with the pair at gm/gds of about 14 and the L 0.5 um loads at 36 uS. Cascodes (L 0.26 um) were added over the pair and the vbp loads were lengthened to 1 um. The output conductance fell to 63 uS per side, about 29.5 dB. The cascodes add about 2.5 degrees of Gm lag at 116 MHz, which the capacitor design takes up.

## Cascodes starved by a fixed cascode bias

With vcas at 0.92 V and L 0.26 um cascodes, the pair drains sat at 0.50 V and the cascodes had 0.15 V across them, so their gds rose to 350 uS. The bias now builds vcas from a stack of a tail replica, a wide long diode and a cascode replica, which leaves about 0.2 V on each device.

## Output common mode 18 mV high from the cmfb tail mirror

The cmfb tail line used a 2 um diode against 5 um fingers in the amplifier tail. Narrow-width threshold shift gave the amplifier 61 uA instead of 50 uA, so the cmg share and the balanced output disagreed by 18 mV. The diode is now one 5 um finger of the tail device, and its feed is 10 % above nominal because the amplifier tail works at 0.2 V drain against the diode's 0.36 V. The error fell to 3 mV over codes 0, 13 and 31.

## vsdc pulled down by the dividers in the whole filter

The first dividers were 355 kohm. Fourteen of them drew about 11 uA from a replica stack fed with 10 uA, so vsdc sat far below its design value in the whole filter, although a two-integrator test had looked right. The degeneration was too strong, the typical best code was 26, and at ff_1v26_85 code 31 reached only 44.2 MHz. The dividers are now 3 Mohm (1 Mohm over 2 Mohm), which draw 1.3 uA in all. The best codes became 9, 5 and 14 at tt, ss and ff.

## Wrong biquad capacitors from a root-finder tolerance

ip/cap_arrays.py first returned a B3 pair of 2.24 and 1.08 pF, which gives a Q below 1. brentq's default absolute tolerance of 2e-12 is larger than the picofarad values it was solving for. The tolerance is now 1e-19, and tests/test_cap_arrays.py checks the solver against the textbook lossless biquad and the plan's lossy values.

## THD margin lost when the degeneration was corrected

With the dividers fixed and 5 um triode devices, the typical best code fell to 9 and THD at 150 mVppd was -43.3 dBc, because less tail current with the same Gm means a smaller degeneration factor. The triode devices were narrowed to 4 um. The best code rose to 17 and THD improved to -48.2 dBc, at the cost of tail current.

## THD record a few picoseconds short

The thd bench saved from exactly four periods, and ngspice's first saved point fell just after that time, so meas.thd refused a record of 7.998e-7 s against the 8e-7 s asked for. Saving now starts a period earlier.

## vcm far too high at the slow corner

The vcmref stack first stood on a diode-connected tail replica. Its threshold rose at ss_1v14_m40, and vcm reached 0.85 V on a 1.14 V supply, which left the PMOS loads too little headroom: the loaded gain fell to 25.1 dB and the cmfb amplifier of P saturated at code 31, so its loop had no crossover. An rhigh resistor in place of the diode made it worse (vcm 0.89 V), because rhigh rises by about 45 % from tt to ss at -40 C. The stacks now stand on rppd resistors, which move by about 9 %. In the CI sign-off run vcm was 0.504, 0.610 and 0.721 V at ff, tt and ss.

## Common-mode error at the end codes

With the cmfb tail following the DAC, the end codes still missed 30 mV at ff_1v26_85 (35 mV at code 0, 45 mV at code 31). At code 0 the resistor drop of the vcmref stack scaled with the DAC current and left the tail drains at 0.10 V, where the tails lost current against the vbp loads. The vcmref and vcas stacks now run from a fixed copy of the reference. The tail line's replica then still sat at its own gate voltage, so it was put under a pair replica on vcmref. At first that replica used 4 um fingers against the tails' 5 um, and the narrow-width shift set the tails 7 % high and the common mode 57 mV low; the replica now uses 5 um fingers. The worst end-code error is 18.6 mV at ss_1v14_m40.

## Code search stopped by a filter with no cutoff

The first planted fault (swapped cmfb inputs) rails the outputs, so the search's measure found no -3 dB point and the run ended with an error, which does not count as a catch. A failed measure now reads as 0 Hz and the search ends at code 31, so the startup bench runs and reports the error.

## Degeneration control case at another operating point

The first comparison without the signal control moved the output end of each divider to the common-mode sense node cms. The divider current then ran through the 300 kohm sense resistors, the common-mode loop held cms at vcmref, and the outputs settled about 21 mV lower (scratch operating-point deck, tt_1v20_27, code 12). The cutoff at a given code rose by about 4 %, so the best code fell from 12 to 10 at tt_1v20_27, from 10 to 8 at ss_1v14_m40 and from 14 to 12 at ff_1v26_85. The 0.86 dB that this case showed at 300 mVppd (-34.63 against -33.77 dBc at tt_1v20_27) came from the lower code. The control case of `make degeneration` now ties sdcp to sdcn, so every element stays in place and the operating point is the design's. On the netlists of commit 1be6f76 it agrees with the design within 0.01 dB at every corner and amplitude (benches/degeneration.py run on that commit).

## Stretch THD at 300 mVppd, attempt 1 of 3: flat divider at one third

The divider's pole sat near 2 MHz (0.67 Mohm against about 110 fF on each gate node), and the gates received 0.134 of the output at -66 degrees at 5 MHz instead of a third (scratch AC deck, tt_1v20_27, code 12). A 5.7 um cap_cmim (about 50 fF) across each 2 Mohm leg made the division flat within 0.2 % to 50 MHz. THD at 300 mVppd became -34.47, -31.62 and -32.46 dBc at tt_1v20_27, ss_1v14_m40 and ff_1v26_85 (codes 12, 10 and 14) against -34.63, -31.79 and -32.51 dBc before, and -40.52 dBc at ss_1v14_85 (code 31). At 150 mVppd it gave -47.93, -45.74 and -45.59 dBc, so margin was lost (benches/degeneration.py on the attempt's netlist, not committed). The attempt missed because the triode devices are in parallel: opposite gate signals cancel in their summed conductance, so a control that reaches the gates at every frequency has nothing to add. The flat divider also passes a third of the output common mode at the second harmonic to the gates, and that component is in antiphase with the rise of the source common mode (scratch transient deck, B3 node 2), which strengthens the compression slightly.

## Stretch THD at 300 mVppd, attempt 2 of 3: larger gate-source voltage

Section 2 of "A wide-input-range OTA with output-signal-controlled source degeneration, and its application to a linear-phase low-pass filter" ties the triode device's linear range to its gate-source voltage (equation 3, figure 5) and sets the gate bias apart from the output bias with a two-resistor divider (figure 7). The output share of the divider was cut from a third to a tenth (0.22 Mohm from vsdc, 2 Mohm from the output), which raised the gates by 57 mV at tt_1v20_27 and 41 mV at ss_1v14_m40. A 2.4 um cap_cmim (about 10 fF) keeps the division flat, and the triode devices were narrowed to hold Gm at the same codes. With the vsdc replica unchanged (3.35 um devices) THD at 300 mVppd was -34.72, -31.90 and -32.58 dBc at tt_1v20_27, ss_1v14_m40 and ff_1v26_85 (codes 12, 10 and 15). vsdc still exceeded vdd - 0.15 V at code 31 on the slow corners, so the replica resistor XRS was shortened from 36.5 to 30 um and the devices widened to 3.55 um, which leaves the gates 39 mV and 21 mV above the first cut. That configuration is kept. In the runs of commit 086a0a2 it gives -34.63, -32.16 and -32.47 dBc at 300 mVppd (codes 12, 10 and 14), -40.28 dBc at ss_1v14_85 (code 31), and -48.15, -46.28, -45.64 and -53.38 dBc at 150 mVppd (`make degeneration`). Power is 6.86 mW at tt_1v20_27 (power bench). The row is missed by about 5.4 dB at tt_1v20_27 because the pair sets the limit, not the triode devices. With an ideal 590 ohm resistor in their place the filter gives -35.67 dBc at 300 mVppd (scratch transient deck, tt_1v20_27, code 12).

## Stretch THD at 300 mVppd, attempt 3 of 3: longer triode devices

In a cell with its outputs held, the source common mode rises with the square of the signal and lowers the triode conductance, and gates that follow it bring back about 1.5 dB (scratch cell deck). A longer device couples its gate to its channel more strongly through its own gate capacitance, so the devices were made 5.7 um by 1 um (compensation 3.6 um) on the divider of attempt 2 before the XRS change. THD at 300 mVppd was -34.75, -29.76 and -32.79 dBc at tt_1v20_27, ss_1v14_m40 and ff_1v26_85 (codes 12, 7 and 17), and -41.12 dBc at ss_1v14_85. At 150 mVppd it was -48.31, -44.37 and -46.00 dBc (benches/degeneration.py on the attempt's netlist, not committed). The gain at tt_1v20_27 was 0.03 dB. In the filter the second harmonic of the source common mode is about half that of the held cell at the same swing (1.2 mV at B3 node 2, scratch transient deck), because the input common mode of each cell carries part of it in antiphase. At ss_1v14_m40 the longer device holds its conductance better than the 0.5 um device, so Gm was reached three codes lower, with less tail current and 2 dB worse THD. The row stays pending with the figures of attempt 2.

## Cutoff out of reach at ss_1v14_85

At slow process, 1.14 V and 85 C the first circuit reached 45.3 MHz at code 31 (`signoff sim signoff/outgmc7.toml cutoff --corner ss_1v14_85`, schematic). With vsdc forced from an ideal source in a scratch copy, the same corner needed vsdc near 1.1 V at code 31, above vdd - 0.15 V, because the 4 um triode devices had too little conductance at the slow, hot corner and vsdc had stopped following the code there. The triode devices are now wider (5.2 um under the 1/10 dividers), and vsdc comes from a new generator (next entry). The cutoff searches now pick codes 5 to 26 over every crossing of -40 and 85 C with 1.14 and 1.26 V at the four corners (`signoff sim ... cutoff --at temp=-40,85 --at vdd=1.14,1.26`, schematic, commit abdbd0a).

## vsdc mirror in triode at 1.14 V

The first vsdc replica was fed from the vbp line, whose devices run at gm/ID 6 for the loads. Above vsdc 0.9 V at 1.14 V its pmos mirror had 0.24 V across it against a saturation voltage of 0.34 V (PSP vdss, scratch operating-point deck at ss_1v14_85), so vsdc stopped following the code. The replica current now comes from a copy of the tail line (XNV) through a pmos line at gm/ID 13 (XPV, XPS), whose mirror saturates near 0.2 V.

## Loaded gain under 26 dB at ss_1v14_85 with more current

With the tuning span closed at ss_1v14_85, the B3 node-1 integrator at code 27 had a loaded gain of 25.9 dB and 98 uS per side at its output, 42 uS of it from the vbp loads and 18 uS from the cmg loads, which sit close to their saturation voltage at 1.14 V and 85 C (scratch node-admittance deck). Longer loads (L 1.5 um) gave only 26.7 dB. Following "Enhancing DC Gain of Op-Amp with Complementary Input" (section 2), two pmos bleeds on vbp now supply a quarter of each pair's current at its cascode source, so the loads and cascodes that set the output conductance carry less than the pair that sets gm. A first bleed of 40 % left the cascodes about 114 uA at tt_1v20_27 against the 128 uA peak of each side's signal current at 300 mVppd, and THD at 300 mVppd fell to -30.4 dBc there; with a quarter it is -34.1 dBc (`signoff sim ... thd_full --samples 0`, schematic). The gain bench gives 28.0 dB at ss_1v14_85 (code 25) and at least 28.0 dB at every crossing (`signoff sim ... gain`, schematic, commit f60297e).

## Cascode in triode at ff_1v26_85

The pair and its cascode must fit into the pair's gate-source voltage, because every integrator's output common mode is the next one's input common mode. At ff_1v26_85 that voltage was 0.33 V with the 250 um pair in weak inversion, so holding the pair's drain-source voltage at 0.19 V (finding 19) left the cascode 0.10 V against a saturation voltage of 0.16 V, and the loaded gain fell to 25.6 dB (scratch deck). The pair is now 150 um (gm/ID 22 instead of 24), which raises its gate-source voltage, the cascodes are 72 um, and the bleeds lower their current. The cascode keeps about 0.17 V at ff_1v26_85 (scratch operating-point deck). Lowering the tail drains did not help, since the pair and cascode share the same gate-source voltage whatever the tail drain is.

## THD at 150 mVppd down 2.6 dB with the narrower pair

The 150 um pair has less gm1 at the same current, so the degeneration factor at the design Gm fell from about 2.8 to 2.4, and THD at tt_1v20_27 went from -48.1 to -45.5 dBc (`signoff sim ... thd`, schematic, before the arrays were solved again). With the arrays solved again and the 1/10 dividers it is -46.8 dBc at tt_1v20_27 and -46.8 to -50.1 dBc at the other corners, against the -40 dBc of the row (commit 8e4d898). After the bleed was cut to a quarter, the filter's THD is -47.21 to -50.82 dBc and the cell's HD3 -47.11 to -50.41 dBc over the four corners, within the plan's -47 dBc target (CI run of commit a1b16d5, extracted core). At -40 C the cell misses that target, down to -44.48 dBc at ff_1v26_85 and 1.26 V (gain crossings, CI run of commit 2d10288), and it stands in signoff/pending.

## Group delay over 4 % with arrays solved for the first circuit

After the corner changes the arrays still held the first circuit's node figures (C_in 248 fF, gain 29.4 dB, 115 ps of excess delay), while the new cell has 155 fF, 31 dB and 90 ps. The group-delay deviation reached 4.81 % at ss_1v14_m40 and 5.06 % at ss_1v14_85 (`signoff sim ... group_delay`, schematic). Solving the arrays again from the admittance bench (`make admittance`, `make arrays`) brought it to 0.45 to 1.78 % at the four corners.

## Common-mode step overshoot of 38 % with 66 degrees of margin

The first common-mode step bench gave 38.8 % overshoot at B3 node 1, code 31, tt_1v20_27, although the Tian probe gave 66 degrees there. With ideal tail current sources in a scratch copy the overshoot stayed at 40 %, so the coupling between integrators through the tails was not the cause. The loop gain had a pole near 8 MHz from the sense network (two 300 kohm rhigh legs against the amplifier's input, 30 fF bypasses), and the closed-loop common-mode impedance rose 50 % above its DC value near 20 MHz. Bypasses of 150 fF (10 um cap_cmim) make the sense a capacitive divider above 4 MHz. The worst overshoot is now 12 to 14.7 % over the four corners and every crossing, and the worst margin 71 degrees (`signoff sim ... cmfb`, schematic, commit 8e4d898).

## Extracted filter benches twenty times slower than the schematic

With Magic's extraction in every integrator, the cutoff bench took 5 min 21 s at tt_1v20_27 against 7 s on the schematic, with dynamic gmin stepping at each of its operating points. Magic writes every gate finger as a device of its own (512 in one integrator) and leaves the body of every rhigh piece as a floating node held by a 1e15 ohm resistor. layout/merge_fingers.py merges the fingers (30 devices) and drops the 58 floating bodies with the 295 fF that touch them, which the kit's rhigh model already carries. The same bench then took 13 s and gave the same cutoff within 0.01 MHz (scratch copy of the first drawn core).

## Pair drain-source voltage 0.17 V at ff_1v26_85 with the quarter bleed

With the bleed cut to a quarter, the cascodes carried more current than the cascode replica's 1.75 uA/um, so their gate-source voltage rose above the replica's and the pair's drain-source voltage fell to 0.173 V at ff_1v26_85 (function bench prints in the CI run of commit aee827a, extracted core), under the 0.18 V that finding 19 asks for when hot. The replica is now 5 um (2 uA/um, the cascodes' density) and its rppd resistor 70 um, which gives 0.190 V at ff_1v26_85 and 0.209 V at tt_1v20_27 (`signoff sim ... function`, extracted core). The cascode keeps about 0.16 V there, and the loaded gain at ff_1v26_85 went from 29.2 to 28.9 dB.

## Model cutoff up to 1.7 % off from the fit's input level

The first model fit drove the measured integrator and the held twin with their inputs at vcm. In the filter every input but P's first pair sits at the output common mode of the integrator before it, which is some millivolts off vcm (7.8 mV at ff_1v26_85), and the triode degeneration follows the pair's source level. At ff_1v26_85 an integrator with its b inputs on its own outputs had an output admittance of 1540.7 uS per side against the 1558.7 uS that the gm and conductance measured at vcm predict, so the cell had about 1.2 % less gm in place (scratch deck of the fit circuit with a second integrator tied as P). The model's cutoff was 0.87, 1.60, 0.12 and 1.68 % from the transistors' at tt_1v20_27, ss_1v14_m40, ss_1v14_85 and ff_1v26_85. The fit deck now holds those inputs at the output common mode of the integrator that loads the measured one, and the error fell to 0.45, 0.16, 0.38 and 0.71 % (`signoff sim signoff/outgmc7.toml model` at each corner, commit 49e043b).

## Model off by 5 to 8 % at the top code

The first model held the output conductance and the excess pole at their values at the best code, and let only gm follow the code. At code 31 its cutoff was 75.76 MHz against the transistors' 71.78 MHz at tt_1v20_27 and 79.62 against 73.65 MHz at ff_1v26_85 (model/sweeps.py on the fits of commit 9c168b8). The tail current raises the output conductance and shortens the excess delay with the code, so the higher codes kept too much gain and too much lag. The fit now measures the twin's gm phase and output conductance at codes 0, 8, 16, 24 and 31 and fits a quadratic law in the code for each, as for gm. At code 31 the model is 0.3 % (tt_1v20_27) and 0.6 % (ff_1v26_85) above the transistors, and at code 0 0.7 and 0.9 % (model/sweeps.py on scratch fits of commit dc570c9 at those two corners).

## Two-integrator loop at half gain from a miscompiled law

Written as go (1 + dc (go_slope + dc go_bend)) together with the same form for the pole, the compiled model gave a two-integrator loop 0.744 V/V at 100 MHz where its node equations give 1.469 V/V, although one integrator alone was right. Either law alone compiled right. The laws are now written expanded (1 + slope dc + bend dc2), and tests/test_model_va.py holds the loop, with every law in use, against its node equations. That test fails on the nested form.

## THD of -43 dBc after the input servo

The first input servo sensed both inputs with their gates in parallel on one pair, so its output carried the square of the differential signal. It drove that back onto P's inputs as 4.44 mV of 10 MHz common mode (0.024 mV without the servo), which moved the triode gate-source voltage of P's input cell at twice the signal frequency. THD at tt_1v20_27 was -43.03 dBc against -47.61 dBc with the servo bypassed (`signoff sim ... thd` at commit 8dc97ec, extracted core). Each input now has a pair of its own against vcmref, with the drains summed, which leaves no second harmonic at balance. THD is -47.72 dBc (`signoff sim ... thd`, commit 46d0d20).

## Model agreement 2.05 % from the servo's series resistors

The servo's first 2 kohm series resistors and P's input capacitance made a pole near 400 MHz that the integrator model does not carry, and added about 0.4 ns of delay (10.99 against 10.57 ns at tt_1v20_27). model_agreement read 2.05 % at ss_1v14_85. The resistors are now 1 kohm, fed by 80 uA sources and sinks per side so that the range of +-50 mV is kept, and the error fell to 0.80 to 1.22 % (`signoff sim ... model` at the four corners, commit 7a3cc21, extracted core).

## iref bench stopped at its first figure

ngspice's `set` stores a word such as 9u9 as a number, so the names of the runs collapsed, and `!=` is not an operator in its control language. The names now start with a letter, the values sit in lists, and the test uses `<>`.

## Master amplitude loop that quenched the oscillator

The first master held its amplitude with a detector that compared the outputs with a reference string fed by a PMOS source and an NMOS sink. Their mismatch moved the string's common mode, which the detector read as amplitude: 90.4, 30.8, 10.1 and 54.8 mV peak at tt_1v20_27, ss_1v14_m40, ss_1v14_85 and ff_1v26_85, and at ss_1v14_85 the squarers never toggled (`signoff sim ... master` at commit 1a3c2b7, extracted core). With d1 precharged high for a fast start, the negative-conductance tails also stayed on with en low, pulled vcm to 0.398 V and broke the filter's code search, until a series switch on en went under both tails. The amplitude loop was replaced by a preamplified switching pair over rppd loss resistors, whose amplitude is set by its tail current and the loss, with no detector: 99.3 to 105.2 mV at the best code and 95.4 to 108.1 mV at codes 0 and 31 at the four corners (commit 248d630). A first try with a plain cross-coupled pair (commit 11eb688) still died at the slow corners, because the switch between the PMOS diode and the replica of the fixed line had 0.5 V of gate drive at ss_1v14_m40 and halved the line.

## Squarer drew 277 uA with en low

The squarer's pull-down on its second-stage output fought the mirror PMOS. A NAND of that output and en replaced the first inverter, so the output is low with en low and nothing conducts.

## Logic testbench that never finished

The first testbench printed nothing in 120 s. The behavioural master was rewritten with every wait at least 1 ns, and the bench runs 298 laws in 13 s. benches/logic.py exits non-zero when a figure line is missing or after 600 s.

## Flow script problems

A glob matched two slow Liberty files (1p08V and 1p35V), so the slack script failed at the slow corner; it now names the files that flow/config.mk uses. The platform's sed read the SDC's `-period $ref_period` as 0 for ABC, so `ABC_CLOCK_PERIOD_IN_PS = 10000` is set in config.mk. In an ngspice control script, `let ... > 0.6` was read as an output redirect and wrote a stray file, so the check deck uses `gt`.

## Tune bench cutoff read without the master on the lines

The tune bench's first AC step ran outgmc7 alone. The master held off on the same lines loads vsdc through its dividers, and at code 14 the filter's cutoff was 51.08 MHz without the master against 49.79 MHz with it held off (tt_1v20_27, tune bench at commit f407d2f and a scratch AC deck with its header). The target had also been set from a ratio taken against the filter without the master. The AC step now holds the master and squarers off on the filter's lines, as outgmc7_tuned does after done, and the target comes from the running master against that held filter (222 counts).

## Tune transient too slow for CI, and its operating point at ss_1v14_85

With the header's sparse solver and reltol of 1e-4, one tune run took 35 to over 40 minutes of a loaded core, and two corners ran out of their 40 minutes (commit 385af13). klu with a reltol of 1e-3 for this bench alone took about 40 % off and gave the same code and cutoff at ff_1v26_85, but at ss_1v14_85 the tune transient's operating point then failed (timestep too small) in both CI runs. Not fixed: the corner stands in signoff/pending.
