# outgmc7

outgmc7 is a 50 MHz seventh-order 0.05 degree equiripple linear-phase gm-C low-pass filter for IHP SG13G2 at 1.2 V. It is the receive filter of the out-of-band management channel of an optical-link transceiver, where flat group delay keeps the eye open. The product is outgmc7_tuned (ip/outgmc7_tuned.spice), which finds its own tuning code after reset: a master oscillator built from two copies of the filter's integrator runs on the filter's own bias lines, two squarers turn its quadrature outputs into clocks, and the logic tune_ctrl (rtl/tune_ctrl.sv) counts their edges against a 25 MHz reference and sets the 5-bit code by successive approximation. It then raises done, holds the code and turns the master off.

Its transconductor is a cascoded NMOS pair with output-signal-controlled source degeneration: two triode NMOS between the pair's sources take their gates from the outputs through rhigh dividers to a bias line (vsdc). Two pmos bleeds supply a quarter of the pair's current at the cascode sources, so that the loads and cascodes that set the output conductance carry less than the pair.

The filter outgmc7 is a first-order section P and three biquads B1, B2 and B3 in cascade. Every pole is one integrator, which sums two gm cells into a pair of grounded cap_cmim arrays. A 5-bit current DAC on a fixed base sets every tail current from a 10 uA reference, and its code trims the cutoff. A common-mode servo ahead of P holds P's inputs at the internal reference vcmref, and a buffer drives the vcm pin from it.

```
 outgmc7_tuned
 +-------------------------------------------------------------------------------+
 |  outgmc7                                                                      |
 |  +-------------------------------------------------------------------------+  |
 |  | tune_dac -> bias -> vtail vcas vbp vbn vsdc vcmref -> every integrator  |  |
 |  |                                               vcmref -> vcm_buffer -----|--|--> vcm
 |  | input_servo -> P (1) -> B1 (2) -> B2 (2) -> B3 (2 integrators) ---------|--|--> outp, outn
 |  +--^--------------------------^--------------------------------------------+  |
 |     | code[4:0] (kit buffers)  | gate lines, vcmref                           |
 |  +--+-------------+   m_clk  +-+----------------------------+                 |
 |  | tune_ctrl      |<---------| squarer x2 <- master (2 int.) |                 |
 |  | (d_cosim, RTL) |--------->|  en                            |                 |
 |  +----------------+ master_en+-------------------------------+                 |
 +-------------------------------------------------------------------------------+
   inp, inn -> input_servo; iref -> tune_dac, bias; clk_ref, rst_n, tune, auto, code_in0..4 -> tune_ctrl; done <- tune_ctrl
   integrator = 2 x gm_cell + split PMOS loads + dividers + cmfb_amp + 0.3 pF unit
```

## Results

The figures come from the CI run of commit 8155d5c (`.ci/run` on a clean clone: `make layout pex`, then `signoff run` of signoff/integrator.toml and signoff/outgmc7.toml on 8 cores). Every integrator of the filter, and both of the master, is the drawn core, extracted by `make pex`. The bias, the DAC, the servo, the vcm buffer, the arrays, the master's other cells and the squarers are simulated from their schematics, so signoff's own table calls every row a schematic figure (netlist_label in `signoff/pending`). The filter benches each find their own best code, and the tune bench lets the loop choose it. Offset and the mismatch rows use fixed-seed samples at tt_1v20_27. Noise is an estimate from `.noise`.

| row | limit | tt_1v20_27 | ss_1v14_m40 | ss_1v14_85 | ff_1v26_85 |
|---|---|---|---|---|---|
| tune: cutoff at the code the loop chose, in hold (MHz) | 48.5 to 51.5 | 49.79 (code 14) | 49.23 (code 17) | fails, below the row | **51.61** (code 13) |
| tune_lock: reset to done (us, project row) | at most 15 | 10.20 | 10.20 | no value | 10.20 |
| tune_power_hold: supply power after done (mW, project row) | at most 8 | 7.82 | | | |
| stretch: supply power during a search (mW) | at most 8 | 10.36 | | | |
| master amplitude at the best code, 0 and 31 (mV peak, project rows) | 80 to 120 | 93.5 to 99.8 | 87.4 to 92.5 | 92.8 to 94.1 | 92.6 to 98.6 |
| master start at codes 0 and 31 (ns, project rows) | at most 500 | 105.6, 100.1 | 106.7, 103.7 | 121.3, 110.6 | 103.3, 95.1 |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| flow: setup slack at slow, hold slack at fast (ns), router violations | at least 0, 0 | 8.99, 0.108, 0 | | | |
| function gain, 150 mVppd at 5 MHz (dB) | -2.5 to 0.5 | -1.13 | -1.39 | -1.55 | -1.36 |
| the same with the input common mode at vcm -50 and +50 mV (dB, project row) | -2.5 to 0.5 | -1.09 to -1.59 over the eight cases | | | |
| -3 dB cutoff at the best code (MHz) | 48.5 to 51.5 | 49.80 | 49.76 | 49.80 | 50.50 |
| the same at vcm -50 and +50 mV (MHz, project row) | 48.5 to 51.5 | 49.74 to 50.51 over the eight cases | | | |
| group-delay deviation to 50 MHz (%) | at most 4 | 0.46 | 1.72 | 1.74 | 0.86 |
| THD, 150 mVppd at 5 MHz (dBc) | at most -40 | -47.72 | -48.29 | -50.75 | -47.40 |
| output noise, 1 kHz to 100 MHz (uVrms) | at most 400 | 279.8 | | | |
| output offset sigma, 30 samples (mV) | at most 12 | 10.12 | | | |
| cmfb phase margin, worst of 7 positions at codes 0 and 31 (deg) | at least 55 | 76.6 | 79.8 | 79.0 | 73.3 |
| loaded transconductor DC gain (dB) | at least 26 | 30.58 | 29.79 | 28.00 | 28.98 |
| common-mode error 2 us after a 1 us supply ramp (mV) | at most 30 | 4.34 | 3.10 | 1.24 | 7.16 |
| the same at codes 0 and 31 (mV, project rows) | at most 30 | 4.61, 4.01 | 2.46, 3.74 | 2.06, 1.11 | 5.53, 6.31 |
| common-mode step overshoot, worst of 7 positions at codes 0 and 31 (%, project row) | at most 20 | 16.2 | 14.5 | 14.8 | 18.4 |
| common-mode error under mismatch, worst of 30 samples (mV, project row) | at most 30 | **31.43** | | | |
| THD under mismatch, worst of 10 samples (dBc, project row) | at most -40 | -45.92 | | | |
| input servo phase margin (deg), start-up error (mV) (project rows) | at least 45, at most 10 | 67.5, 1.93 | 60.4, 1.62 | 73.0, 2.53 | 71.8, 2.25 |
| vcm buffer phase margin (deg), overshoot (%) (project rows) | at least 45, at most 20 | 64.1, 0.0 | 69.7, 0.0 | 68.5, 0.0 | 59.4, 3.2 |
| vcm pin error with 50 uA drawn, 40 uA pushed in (mV, project rows) | within 5 | -2.71, 1.27 | -2.66, 1.20 | -3.94, 2.00 | -2.73, 1.27 |
| supply power of outgmc7 (mW) | at most 8 | 7.61 | | | |
| model cutoff against the transistors' (%) | at most 2 | 1.02 | 0.80 | 1.08 | 1.22 |
| stretch: THD, 300 mVppd at 5 MHz (dBc) | at most -40 | -34.14 | -34.58 | -37.58 | -33.74 |
| stretch: dynamic range on the model (dB) | at least 50 | 51.78 | | | |

Bold figures miss their row. At ss_1v14_85 the loop's code leaves the cutoff below the row. The tune bench's own transient failed its operating point there, so the table gives no figure. The crossing rows run the cutoff, gain and cmfb benches at every combination of -40 and 85 C with 1.14 and 1.26 V at each corner: over those 16 runs the cutoff lay between 49.35 and 50.54 MHz, the loaded gain was at least 28.00 dB, the phase margin at least 72.0 degrees and the common-mode step overshoot at most 19.1 %. The loop's crossings are not run in CI (`signoff/pending`); on the model they are in doc/sweeps/loop.csv.

That run ended in SIGNOFF PASS for signoff/integrator.toml and SIGNOFF OPEN for signoff/outgmc7.toml (41 of 44 spec items met, 4 of 4 planted faults caught; the inverted decision put the loop's filter at 68.94 MHz), in 42 minutes. Every row that misses stands in `signoff/pending` with its reason: the tune row at ff_1v26_85 (0.11 MHz over, because the filter's cutoff at one code is 3.3 % higher with the master held off than with it enabled there, finding 47) and at ss_1v14_85 (the loop's code leaves the cutoff below the row, and the tune bench's transient failed its operating point there, so it has no figure of its own), together with the lock row, which has no figure at that corner for the same failed operating point, and the mismatch row of the common-mode error, which sits within one draw of its limit (finding 42). The pending list also keeps the stretch row at 300 mVppd, the plan's design targets that the design misses, the loop's unbuilt tracking mode and the CI time. The planted faults are the swapped cmfb inputs (startup row), B1's exchanged arrays (model_agreement), the substrate ties removed from the drawn core (LU.b in the kit's DRC) and the inverted decision of the successive approximation (logic_bench and tune_typical).

The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated by `make datasheet` from the CI run of commit 98b24f5, which changed only documents and the datasheet generator and gave every row the same minimum, typical and maximum as the run above (41 of 44 spec items met, 4 of 4 planted faults caught, in 40 minutes), and from the recorded sweeps in doc/sweeps/. It gives the pins, the operating conditions, every row with its minimum, typical and maximum over the corners, the passband gain and delay, area and power, the planted faults and what stays pending, with plots of the response, THD against amplitude, cutoff against code and the degeneration. doc/budget.md (`make budget`) splits the group-delay error, THD, noise and offset among the blocks; it was not run again for this version.

## Make targets

| target | action |
|---|---|
| `make tables L=0.13,0.26,0.5` | gm/ID, intrinsic gain and fT tables of sg13_lv NMOS and PMOS under build/tables |
| `make admittance` | runs the admittance bench on the extracted core at tt_1v20_27 through `signoff sim` and writes its node figures into ip/node_admittance.toml |
| `make arrays` | regenerates the ip/cap_*.spice arrays with ip/cap_arrays.py from ip/node_admittance.toml |
| `make sim BENCH=thd CORNER=ss_1v14_m40` | one bench at one corner through `signoff sim` |
| `make model CORNER=tt_1v20_27` | the sign-off bench `model` at one corner: fits the Verilog-A model from one integrator in place at the filter's code, compiles it with OpenVAF, runs the model filter beside the transistors and copies the run to build/model/CORNER |
| `make models` | the same at the four corners, four at a time |
| `make sweeps` | `make models`, then on the model at the four corners the cutoff at every code (with the transistors at codes 0, the best code and 31), THD against amplitude from 50 to 400 mVppd, the magnitude and group delay, on the model the tuning loop (model/loop.py: the model master and tune_ctrl in d_cosim) against iref from 9 to 11 uA and at every crossing (`make crossings`), and on the transistor schematic THD against amplitude with and without the degeneration's signal control, into doc/sweeps/*.csv |
| `make crossings` | the model bench at the 16 crossings of -40/85 C and 1.14/1.26 V over the four corners, copied to build/model/CORNER_temp_T_vdd_V for the loop's sweep |
| `make budget` | splits group delay and THD (model, four corners), noise (the transistor filter's .noise contributions) and offset (30 mismatch samples) among the blocks, against the plan's budgets, into doc/budget.md; it reads build/model from `make models` |
| `make datasheet` | builds doc/datasheet.md and its plots in doc/plots/ from the sign-off run in build/signoff and the records in doc/sweeps |
| `make degeneration` | THD at 150 and 300 mVppd at the four corners, for the design and for a copy whose triode gates are tied together (no signal control), as a table |
| `make test` | the tests of the measurement code, the model and its fit, the budget, sweeps and datasheet generators, the netlist rules and the finger merge |
| `make signoff` | the whole sign-off of the filter |
| `make layout` | draws the integrator core into build/layout/integrator.gds and redraws doc/integrator_layout.png |
| `make drc`, `make lvs` | the kit's DRC and the LVS of the drawn core, through `signoff run signoff/integrator.toml --only` |
| `make pex` | Magic's extraction of the core in build/extracted/integrator.spice, through `signoff extract`, and from it build/extracted/integrator_merged.spice (layout/merge_fingers.py), which both configurations simulate and sign off |
| `make rtl` | compiles the d_cosim view of the tuning logic (rtl/tune_ctrl_cosim.sv) with Icarus into build/rtl/tune_ctrl_cosim.vvp, the image that ngspice's ivlng loads |
| `make cosim` | `make rtl`, then benches/cosim_check.sp: the tuning logic in d_cosim with ideal clocks, printing the code and the time done rises |
| `make logic` | the self-checking testbench of the tuning logic in Icarus (benches/logic.py, about 20 s), as the logic bench of the sign-off runs it |
| `make flow` | the tuning logic through the stock ORFS flow for ihp-sg13g2 at the slow and fast corners into build/flow (flow/run.sh, 3 to 5 minutes on 2 cores) |

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, common mode from vcm - 50 mV to vcm + 50 mV. Each input has 1 kOhm in series, and a servo behind it holds the first section's common mode at the internal reference, so each input carries about 0.9 uA per mV of input common mode off vcm (45 uA at 50 mV) |
| outp, outn | output | differential output, for a 500 fF load per side |
| vcm | output | buffered common-mode reference (0.60 V at tt_1v20_27, 0.71 V at ss_1v14_m40, 0.63 V at ss_1v14_85, 0.50 V at ff_1v26_85) for the driver's common-mode loop, which must sense vcm at high impedance and supply the inputs' common-mode current itself. A source whose common mode returns through vcm (a centre tap or a termination midpoint on the pin) makes the input servo oscillate, so it is not supported. It drives up to 50 uA out or 40 uA in and up to 10 pF within 4 mV of the internal reference, with 56 to 96 Ohm at 100 kHz and 5.2 to 7.0 kOhm at 50 MHz |
| code_in0 ... code_in4 | input | tuning code while auto is low or after a search that timed out, static 1.2 V CMOS levels, code_in4 the MSB; on the bare filter outgmc7 these are its code0 ... code4 |
| clk_ref | input | 25 MHz CMOS reference clock for the tuning logic |
| rst_n | input | asynchronous reset, active low; a search starts when it is released with auto high |
| tune | input | a rising edge starts a new search while auto is high |
| auto | input | high: the loop sets the code; low: code_in sets it |
| done | output | high once a search has ended with a code, which is then held with the master off. The held code does not follow temperature, so a code found at one end of the temperature range leaves the cutoff far outside its row at the other end, and a rising tune starts a new search |
| iref | input | 10 uA reference current into the pin, which sits at 0.29 to 0.43 V from 9 to 11 uA with 7 to 10 kOhm of input resistance. The figures assume 10 uA with 1 MOhm in parallel (9.6 uA into the pin), and a source resistance of at least 2.8 MOhm moves the cutoff by at most 0.5 % |
| vdd, vss | supply | 1.2 V +-5 %, ground |

## Tuning loop

After reset, or on a rising tune, tune_ctrl enables the master, sets the code to 16 and counts both edges of both squarer clocks over windows of 28 clk_ref cycles (1.12 us, about 222 edges). It starts once two windows at code 16 agree, keeps each trial bit when the count is at or under its target, and after the fifth bit counts the other of the last two codes and keeps the nearer. done rises about 10.2 us after reset, the code is held and master_en falls. A master that gives no two agreeing windows in five leaves done low and code_in on the filter. The target, 222 counts, is 224 (4 edges at 50 MHz over the window) times the ratio of the running master's frequency to the held filter's cutoff at tt_1v20_27, 0.9907, and it is never refitted at a corner. doc/tune_ctrl.md describes the logic, and flow/ takes it through the kit's OpenROAD flow.

The master is two integrators in a loop, both cells of each on the loop signal, with arrays of their own (ip/cap_master.spice) and a preamplified switching pair over rppd loss that starts and limits it near 100 mV peak differential (ip/negative_conductance.spice). It runs on switched copies of the filter's gate lines, so the filter's lines are never switched, and its outputs are held at vcmref while it is off.

The loop does not yet hold the cutoff at every corner. The master counts Gm/C, while the filter's cutoff also moves with the integrators' excess phase and finite gain, and the master-to-filter ratio spreads by -3.6 to +4.1 % over the corners about its typical value (doc/design_review.rst, findings 45 to 47). `signoff/pending` lists the rows that this leaves unmet.

benches/example_ac.sp is a plain deck for a first simulation of the tuned IP: it holds every include, the kit's typical libraries and the OSDI files, runs the loop from reset and then the filter's response at the chosen code. From the repository root, after `make rtl`:

```
ngspice -b benches/example_ac.sp
```

It prints the chosen code, the lock time, f3db and the DC gain, and uses the integrator's schematic with a clean 10 uA reference. For the drawn core, run `make layout pex` and include build/extracted/integrator_merged.spice in place of the three integrator files. The transient takes about half an hour of one core: a run with the logic of commit f407d2f (target 220) chose code 14 after 10.2 us and gave 51.16 MHz and -1.10 dB in 28 minutes.

## Model

model/integrator.va describes one integrator: (C + Cp) dv/dt = Gm(code) (f(va) + f(vb)) - go(code) v on each output, where va and vb are the two differential inputs, f(v) = v (1 + a3 v^2 + a5 v^4) is the cell's odd transfer, Gm passes through one excess pole whose time constant follows the code, and each output carries a white noise current. C is the array of the design table of ip/cap_arrays.py, scaled by the kit's MIM density at the corner, never the netlist's, so a slip in the arrays moves the transistors and not the model. The sections and the filter are SPICE subcircuits of it (model/first_order.spice, model/biquad.spice, model/outgmc7.spice).

model/bench.py is the sign-off bench `model`. At the code that the transistor filter's search picks, model/fit.sp simulates the B3 node-1 integrator in place with its next stage, and a twin with held outputs. Gm, go, Cp, the input capacitance and the excess pole come from its admittance, the curvature from the twin's transfer curve over 400 mVppd, the noise current from the twin's output noise from 10 to 50 MHz, and the code laws of Gm, go and the pole from the twin at codes 0, 8, 16, 24 and 31. The bench prints model.fc_err_pct (the model's cutoff against the transistors' of the same run) and model.dr_db (300 mVppd over the model's integrated noise from 1 kHz to 100 MHz), and beside them the DC gain, DC delay and group-delay deviation of both. A failed fit or simulation exits non-zero. The planted fault b1_arrays_exchanged swaps B1's two arrays in ip/outgmc7.spice and must fail model_agreement.

In the run above the model's cutoff lies 0.16 to 0.71 % from the transistors' at the best code, and its integrated noise is 273.2 uVrms against the transistors' 272.0 uVrms at tt_1v20_27. At codes 0 and 31 it lies -0.07 to +0.85 % from the transistors (doc/sweeps/cutoff_code.csv, `make sweeps` at commit 46d926d). Its THD at 150 mVppd is within 1.1 dB of the transistor schematic's except at ss_1v14_m40, where it is 3.4 dB lower, because its curvature is the held cell's alone (doc/design_review.rst, finding 31).

The loop runs on the model too (model/loop.py, model/loop.sp and model/master.spice): a master of two model integrators with a cubic limiter, the squarers as comparators and tune_ctrl in d_cosim, fed the effective code k (24 + code) - 24 for a reference current of k times 10 uA. doc/sweeps/loop.csv records the chosen code and the model filter's cutoff at the four corners for 9 to 11 uA and at the 16 crossings (python3 model/sweeps.py --no-degeneration at commit d308446, on the fits of `make models` and `make crossings`). At 10 uA the model chooses codes 14, 16, 23 and 13 at the four corners for 51.61, 48.77, 48.61 and 52.38 MHz. Its master-to-filter ratio at tt_1v20_27 is 0.964 against the transistors' 0.966 with the master off the lines, but its filter carries no held master, so its cutoffs lie about 2.5 % above the held transistor filter's.

## Drawn core

![integrator core](doc/integrator_layout.png)

The integrator core is drawn by layout/integrator.py from the kit's PCells and is described in doc/layout.md. In the sign-off run above it covers 10484 um2 (integrator.area_um2), and Magic's extraction gives 1169 fF of wiring capacitance (integrator.wiring_fF). The filter simulates the extraction after layout/merge_fingers.py has merged Magic's single fingers into multi-finger devices, joined the rhigh pieces of each resistor and dropped the floating resistor bodies, which cuts the cost of a filter bench several times over.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine (`signoff help`). It runs every bench of `signoff/outgmc7.toml` at the four corners, with the mismatch samples the rows ask for, and holds each figure to the locked limits in `signoff/outgmc7.limits.toml`. `signoff/integrator.toml` signs off the drawn integrator core alone: the kit's DRC, LVS against its schematic, the extraction and the `core_gain` row on the extracted netlist at the four corners (doc/layout.md). Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row, part and planted fault that is not finished.

## Set-up and use

ngspice 45 with OSDI, OpenVAF, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT` must be installed. On a fresh machine, these two commands run the main job (the function bench at the typical corner) and pass the tests:

```
python3 -m pip install numpy scipy matplotlib pytest gdstk && make layout pex && make sim BENCH=function CORNER=tt_1v20_27
python3 -m pip install numpy scipy matplotlib pytest && make test
```

The make targets are listed above.

CI runs `.ci/run`, which installs the Python packages, checks that ngspice, OpenVAF, Icarus with ngspice's ivlng.so, `signoff` and the kit are present, runs `make test`, draws and extracts the core (`make layout pex`), signs off signoff/integrator.toml and signoff/outgmc7.toml whole, prints `signoff/pending` and the run time of each bench, and fails on a verdict of FAIL or ERROR from either. A CI run takes about 42 minutes on 8 cores (commit 8155d5c), against the 30 minutes it should take (`signoff/pending`): one tune run of the whole outgmc7_tuned takes 20 to 40 minutes of one core, and the planted fault on the loop needs one more after the corners.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block; the cap_*.spice arrays are generated by ip/cap_arrays.py from the node figures in ip/node_admittance.toml |
| layout/ | the gdstk script that draws the integrator core from the kit's PCells, and the finger merge of its extraction |
| benches/ | the ngspice decks of the sign-off rows and the d_cosim check of the tuning logic; logic.py runs the logic bench, tune.py the tune bench (tune.sp, tune_ac.sp), example_ac.sp is the integration example; include/ holds the tuned fixture, the example's filter, the filter fixture, the code search and a bias copy for a section measured beside the filter; degeneration.py is the comparison without the signal control |
| model/ | the Verilog-A integrator, the model filter and its fixture, the model master and loop, the fit deck and the model bench, the model decks, and the sweep and budget generators |
| rtl/ | the tuning logic tune_ctrl, its d_cosim view and its self-checking testbench (doc/tune_ctrl.md) |
| flow/ | the ORFS configuration, constraints and script of the tuning logic, and the readers of its slack and DRC reports |
| meas/ | the raw-file reader, THD from an FFT and group delay from AC phase |
| tables/ | the gm/ID table generator |
| tests/ | tests of meas/, of the model and its fit, of the generators, of the capacitor design, of the netlist rules, of the degeneration control cases, of the finger merge, of the tune bench's and the loop's readers and of the logic bench's and the flow's readers; cases/ holds their inputs, faults/ the planted faults |
| signoff/ | the configurations of the filter and of the drawn core, the locked limits and the pending list |
| doc/ | the datasheet and its plots (generated), the budget (generated), the tuning logic, the recorded sweeps in sweeps/ (generated), the design review, the design failures and the drawn core |

## Netlist conventions

Every MOS carries ad, as, pd and ps. The filter blocks use the kit's own layout formula (0.34 um end and 0.38 um shared diffusion per finger), and tune_dac states its own rule at the top of its file. Outside the drawn core, every wired net carries an estimated wire capacitance of 0.1 fF per um of route, as a plain capacitor named `Cw_<net>`, which is the only plain element in ip/. The drawn core (integrator, gm_cell and cmfb_amp) carries none, since its extraction supplies the real ones. The arrays' bottom plates sit on vss.
