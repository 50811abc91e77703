Design review
=============

The plan was reviewed before design work against the specification, and the faults found were fixed in the plan before the first transistor cut. A second reading of the plan added two cases. The table keeps every failing case with its severity, its fix and the run that covers it. Figures named here come from the schematic, in ``signoff sim`` runs at the corner stated, in the CI sign-off run that README.md names, or, where stated, in scratch decks of one cell or of the whole filter that are not committed. Runs marked as later do not exist yet and are listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - Capacitors sized for twice the Gm that the bias gives, because one output's current is gm1 vid/(2D) and not gm1/(1 + gm1 Rs).
     - serious
     - Gm is defined as gm1/(2D) throughout, and ``ip/cap_arrays.py`` solves the arrays for the design Gm.
     - gain bench prints ``gm_ms`` at the code of the whole filter's cutoff search; cutoff row at every corner.
   * - 2
     - The integrator loops do not suppress distortion at 5 MHz, so the filter's HD3 is close to the cell's.
     - serious
     - The cell is held near -47 dBc at 75 mV peak (-47.9 dBc at tt_1v20_27, code 12).
     - gain bench prints ``hd3_dbc``; thd row at every corner.
   * - 3
     - A 1 pF core unit cannot serve B3 node 1, whose total is about 1.1 pF per side.
     - serious
     - The core unit is 0.3 pF per side and every array is its node's total less the parasitic that the admittance bench measures (0.52 pF own output, 0.24 pF per integrator input at tt_1v20_27, in ``ip/node_admittance.toml``).
     - group_delay and cutoff rows at every corner.
   * - 4
     - Excess phase in each integrator was left out of the group-delay budget.
     - serious
     - The arrays are predistorted for the loaded gain and for an excess delay taken from the Gm phase that the admittance bench measures (4.8 degrees of lag at 116 MHz, 115 ps). This lag is more than the 2.2 degrees that the plan allows, and the predistortion takes it up (0.70 % deviation at tt_1v20_27).
     - gain bench prints ``gm_phase_deg``; group_delay row.
   * - 5
     - A model without excess phase or node parasitic cannot agree within 2 %.
     - serious
     - The model will fit both from block runs.
     - model_agreement row, later (pending).
   * - 6
     - The common-mode loop of B3 node 1 had about 3 degrees of margin with a mirror-driven full load.
     - serious
     - Split loads (80 % on vbp, 20 % on cmg), cmg driven directly from a diode-loaded amplifier, and bypassed sense resistors. The smallest margin is 70.4 degrees at tt_1v20_27.
     - cmfb bench, all seven positions at codes 0 and 31, every corner.
   * - 7
     - The common-mode loop cannot be broken in place.
     - serious
     - The integrator brings out cmo and cmg, joined by a wire in ``first_order`` and ``biquad``, and the cmfb bench puts its Tian probe there. The bench rebuilds the sections from integrators to do so.
     - cmfb bench on the schematic; on the extracted core later.
   * - 8
     - vcmref had no defined value and no pin.
     - serious
     - vcmref comes from a pair replica on an rppd resistor fed from a fixed copy of the reference, so the tail drains sit near 0.2 V by design. It leaves the IP as vcm, and the bench sources follow it.
     - function and startup benches print vcm and all 28 tail drains.
   * - 9
     - The top codes cannot lower Rs enough at ss, 1.14 V and 85 C.
     - serious
     - Triode devices with a 0.2 V long-channel threshold (L 0.5 um), vsdc from a triode replica that rises with the code.
     - crossing run at ss, 1.14 V, 85 C, code 31, later (pending).
   * - 10
     - The planted array fault could not move the model row if the model read capacitors from the netlist.
     - serious
     - The model will take its capacitors from the design table, and the fault exchanges B1's two arrays.
     - the fault on model_agreement, later (pending).
   * - 11
     - The tuning step was too coarse at low codes.
     - minor
     - The DAC gives 24 units of base plus 31 units, so code 31 is 55/24 of code 0.
     - cutoff row at every corner (best codes 12, 10 and 14 at tt, ss and ff in the CI sign-off run).
   * - 12
     - A feedback amplifier in the bias would need its own stability and start-up rows.
     - minor
     - The bias has no feedback amplifier, only mirrors, diodes and replica stacks.
     - reading of ``ip/bias.spice``; startup row.
   * - 13
     - A fixed cmfb amplifier bias gives a large common-mode error at the end codes, because the cmg share of the load current follows the code.
     - serious
     - The cmfb tail line is a copy of the DAC current. At first the error still reached 35 mV at ff_1v26_85 code 0 and 45 mV at code 31, because the tails lost current at a low drain voltage. The tail line now works at the tail drain voltage (a pair replica on vcmref above the replica tail), and the reference stacks run from a fixed copy of the reference. The worst end-code error is 18.6 mV (ss_1v14_m40, code 31).
     - project rows startup_code0 and startup_code31 at every corner.
   * - 14
     - No configuration of kind analog holds the drawn core to DRC and LVS.
     - serious
     - The core is not drawn yet. The analog configuration with DRC, LVS, extraction, LU.b, spacing and the layout fault comes with it.
     - later (pending: drawn_core, analog_configuration).
   * - 15
     - The output-signal control of the degeneration barely acts. With the divider's output end on the sense node cms, THD at 300 mVppd was -33.77 against -34.63 dBc at tt_1v20_27, and the divider's pole sat near 2 MHz.
     - serious
     - The control cancels between the two parallel triode devices, and the cms comparison ran at another operating point. The divider is now flat to 50 MHz and puts a tenth of the output on the gates, for the larger gate-source voltage that the reference asks for. The stretch row stays unmet (see the section below).
     - ``make degeneration`` at every corner; thd_full_scale (stretch, pending).
   * - 18
     - The gain bench picked its code by Gm (7 at ss_1v14_m40, 19 at ff_1v26_85) where the filter's cutoff search picks 10 and 14, so its gain, Gm phase and cell HD3 described another operating point.
     - serious
     - The gain bench runs the filter's cutoff search on a whole filter in its own deck and measures at that code (12, 10 and 14 at tt, ss_1v14_m40 and ff_1v26_85). The measured section has its own DAC and bias on the same code pins, loaded by seven integrators as in the filter.
     - gm_gain row at every corner.
   * - 20
     - Shared small replicas set the tails and loads, so mismatch moves the output common mode of every integrator.
     - serious
     - The offset bench prints the largest integrator output common-mode error at its operating point. Unmet: 42.7 mV in one of 30 samples at tt_1v20_27.
     - project row cm_error_mismatch, 30 fixed-seed samples at typical (pending).
   * - 21
     - The node capacitances, gain and delay behind the arrays were typed in from an uncommitted run.
     - serious
     - The admittance bench measures B3 node 1 in place beside a whole filter at the filter's own code, ``make admittance`` writes ``ip/node_admittance.toml`` and ``make arrays`` solves the arrays from it. A second pass on the regenerated arrays kept code 12 and moved no array by more than 0.02 fF.
     - cutoff and group_delay rows; with the extracted core later (pending: drawn_core).
   * - 22
     - The common-mode loops cross over at 7.5 to 24 MHz, and the node-1 loops opened at cmo have a right-half-plane pole, so a Bode margin alone does not prove stability.
     - moderate
     - The cmfb bench also steps 1 uA of common-mode current into each integrator's outputs in the closed filter at codes 0 and 31. Every step settles, but B3 node 1 overshoots 35.2 % at tt_1v20_27 against the 20 % of the row.
     - project row cmfb_step_overshoot at every corner (pending).
   * - 23
     - Mismatch adds even harmonics that no corner shows.
     - moderate
     - The thd bench prints HD2 as well. The worst of 10 samples at tt_1v20_27 is -45.9 dBc (HD2 up to -50.8 dBc).
     - project row thd_mismatch, 10 fixed-seed samples at typical.

Departures from the plan
------------------------

Cascodes in the gm cell
   The short pair (L 0.13 um) has an intrinsic gain near 14, and without cascodes the loaded gain was 26.4 dB. Cascodes of L 0.26 um were added, with their gate line ``vcas`` as a new port of ``gm_cell``, ``integrator`` and ``bias``. They cost about 2.5 degrees of Gm lag at 116 MHz, which the arrays take up.

Design Gm of 0.85 mS
   The noise bench gave 248 uVrms at 0.95 mS, well under the row, so the arrays were redesigned for 0.85 mS as the plan allows. This moved the typical best code from 20 to 12 and the typical power from 7.7 mW to 6.9 mW (startup and power benches, ``signoff sim`` at tt_1v20_27, before and after).

Best codes
   The typical best code is 12, not 13. Hot corners need the most current, and ff_1v26_85 lands on code 14, which leaves codes above it for the hot and slow crossing.

Bias ports
   The DAC output sinks the load-line current straight from the vbp diode, so the bias has no separate ``idac`` port. It takes ``iref`` for a fixed line that feeds the vcmref and vcas stacks.

Arrays beside the sections
   ``biquad`` brings out its node 1, and ``outgmc7`` places each section's arrays, so one biquad netlist serves all three positions.

Divider resistance
   Each divider is 2.2 Mohm (0.22 Mohm from vsdc over 2 Mohm from the output), so that the fourteen dividers draw about 1.7 uA from the vsdc replica instead of 11 uA. The first cut used 1 Mohm over 2 Mohm, which gave a third of the output and a lower gate voltage.

Output-signal-controlled degeneration
-------------------------------------

The two triode devices of each cell sit in parallel between the pair's sources, with their gates on sdcp and sdcn. Each gate node hangs on a divider of 0.22 Mohm to vsdc and 2 Mohm to its output, with a 2.4 um cap_cmim (about 10 fF) across the output leg. The gate node carries about 90 fF (rhigh ends, two triode gates and wire), so the capacitor holds the division at 0.100 from DC to 50 MHz (0.0994 and -0.02 degrees at 50 MHz in a scratch AC deck at tt_1v20_27, code 12), where the bare divider has its pole near 9 MHz.

How the control enters
   In the charge-sheet model the channel current of each device is K (Vg - VT - (Vsp + Vsn)/2)(Vsp - Vsn), and the body effect only scales the gate term. The summed current of the two parallel devices therefore depends on the sum of their gate voltages, and the differential output signal cancels. Only the curvature of the conductance against gate voltage survives, which is convex near threshold and slightly concave under mobility reduction, and in this design it is negligible. Section 2 of "A wide-input-range OTA with output-signal-controlled source degeneration, and its application to a linear-phase low-pass filter" credits the wider range to the larger gate-source voltage that the output bias gives the triode devices (equation 3 and figure 5), and uses the two-resistor divider of figure 7 to set that bias apart from the output bias. That part holds in SG13G2, but it is worth only a fraction of a decibel here. An integrator's output does not lag its cells' inputs by 90 degrees inside the filter: at 5 MHz every node is within 7 degrees of the node before it (scratch AC deck, tt_1v20_27, code 12), so the control is in phase with the input, as in the reference's resistively loaded test.

Tests of the hypotheses
   One gm cell with its outputs held and ideal gate sources, biased as at tt_1v20_27 code 12 (Gm 0.857 mS), was driven with 150 mV peak differential, the cell's share of a 300 mVppd filter input. The figures are HD3 of the output current from scratch decks.

   .. list-table::
      :header-rows: 1
      :widths: 50 14

      * - triode connection and gate drive
        - HD3 (dBc)
      * - parallel, gates at 0.81 V without signal (the first cut)
        - -34.67
      * - parallel, gates at 0.81 V with one third of the input, either sign
        - -34.68
      * - parallel, gates at 0.81 V with the whole input
        - -34.71
      * - parallel, gates at 1.0 V without signal, narrower devices for the same Gm
        - -35.37
      * - parallel, gates at 0.60 V (0.06 V overdrive) without signal
        - -32.79
      * - parallel, gates at 0.60 V with the whole input
        - -38.31
      * - series through a midpoint, 16 um devices, gates without signal
        - -34.72
      * - series, the gate at each source with 0.3 of the input on its own side
        - -34.66
      * - series, the same with the gates exchanged
        - -34.09
      * - ideal 590 ohm resistor in place of the triode devices (Gm 0.859 mS)
        - -36.42
      * - parallel, gates following the source common mode, gain 1
        - -36.21
      * - parallel, gates following the source common mode, gain 3
        - -40.61

   The series connection does not cancel the control, and the sign matters: the device at the source of the pair device on inp wants its gate from outp in the cell fed by the previous node, and from outn in the cell fed by the inverted output. The better sign only linearizes the channel term, which is not what limits the cell. The pair does: at 300 mVppd each side's current swings by 128 uA on a 190 uA tail. With an ideal 590 ohm resistor in place of the triode devices the whole filter gives -35.67 dBc at 300 mVppd and -49.39 dBc at 150 mVppd at tt_1v20_27 code 12 (scratch transient deck), so no linear degeneration reaches -40 dBc at this tail current. Only a degeneration whose conductance rises with the signal can. The triode device gives that near threshold, where the whole output on the gates improves the cell by 5.5 dB, but the rule of at least 0.15 V of overdrive at ss_1v14_m40 excludes that region. The source common mode rises with the square of the signal and offers the other way, through gates that follow it with a gain near 3, which needs an amplifier and is outside the circuit that the specification describes.

Operating point
   The output share of a tenth raises the gate voltage by 39 mV at tt_1v20_27 and 21 mV at ss_1v14_m40 against the first cut. The triode devices are 3.55 um by 0.5 um to hold Gm at the same codes. The vsdc replica's resistor is 30 um, which keeps vsdc at or below vdd - 0.15 V at code 31 on the slow corners (the first cut reached 0.998 V and 1.002 V there). Overdrive is the gate-source voltage less the threshold extrapolated from the device's conductance at the source voltage (scratch operating-point and DC decks).

   .. list-table::
      :header-rows: 1
      :widths: 18 8 12 12 12 14

      * - corner
        - code
        - vsdc (V)
        - vdd - 0.15 (V)
        - gate (V)
        - overdrive (V)
      * - tt_1v20_27
        - 12
        - 0.874
        - 1.050
        - 0.847
        - 0.31
      * - ss_1v14_m40
        - 10
        - 0.880
        - 0.990
        - 0.863
        - 0.21
      * - ss_1v14_m40
        - 0
        - 0.785
        - 0.990
        - 0.777
        - 0.12
      * - ss_1v14_m40
        - 31
        - 0.981
        - 0.990
        - 0.953
        - 0.32
      * - ss_1v14_85
        - 31
        - 0.987
        - 0.990
        - 0.951
        - 0.42
      * - ff_1v26_85
        - 14
        - 0.843
        - 1.110
        - 0.809
        - 0.39

   Code 0 at ss_1v14_m40 stays under 0.15 V of overdrive (0.11 V in the first cut), and the benches pick codes 8 to 10 there.

Comparison with the control removed
   ``make degeneration`` runs the thd and thd_full benches at the four corners on a copy of the design and on a control copy whose gate nodes sdcp and sdcn are tied together. The tied gates see only the output common mode, every element stays in place, and the operating point is exactly the design's. The figures below come from the schematic, in the run of commit 086a0a2, and each run picked its own code.

   .. list-table::
      :header-rows: 1
      :widths: 18 12 12 8 12 8

      * - corner
        - input
        - design (dBc)
        - code
        - control (dBc)
        - code
      * - tt_1v20_27
        - 150 mVppd
        - -48.15
        - 12
        - -48.15
        - 12
      * - tt_1v20_27
        - 300 mVppd
        - -34.63
        - 12
        - -34.63
        - 12
      * - ss_1v14_m40
        - 150 mVppd
        - -46.28
        - 10
        - -46.28
        - 10
      * - ss_1v14_m40
        - 300 mVppd
        - -32.16
        - 10
        - -32.15
        - 10
      * - ss_1v14_85
        - 150 mVppd
        - -53.38
        - 31
        - -53.37
        - 31
      * - ss_1v14_85
        - 300 mVppd
        - -40.28
        - 31
        - -40.28
        - 31
      * - ff_1v26_85
        - 150 mVppd
        - -45.64
        - 14
        - -45.64
        - 14
      * - ff_1v26_85
        - 300 mVppd
        - -32.47
        - 14
        - -32.47
        - 14

   The signal control adds nothing at any corner, as the analysis predicts. The first cut behaved the same way (within 0.01 dB at every corner and amplitude, benches/degeneration.py on commit 1be6f76). The 0.86 dB of the earlier comparison came from its control case: with the divider's output end on cms, the divider current runs through the sense resistors and lowers the outputs by about 21 mV, so the best code fell by two steps. That case is kept as ``--control cms``. ss_1v14_85 still misses its cutoff at code 31, so its figures are not at the cutoff the row asks for.

   The stretch row thd_full_scale is unmet after three recorded attempts (``doc/failures.md``). It stays in ``signoff/pending`` with the figures above.
