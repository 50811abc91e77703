# outgmc7

outgmc7 is a 50 MHz seventh-order 0.05 degree equiripple linear-phase gm-C low-pass filter for IHP SG13G2 at 1.2 V. It is the receive filter of the out-of-band management channel of an optical-link transceiver, where flat group delay keeps the eye open. Its transconductor is a cascoded NMOS pair with output-signal-controlled source degeneration: two triode NMOS between the pair's sources take their gates from the outputs through rhigh dividers to a bias line (vsdc).

The filter is a first-order section P and three biquads B1, B2 and B3 in cascade. Every pole is one integrator, which sums two gm cells into a pair of grounded cap_cmim arrays. A 5-bit current DAC on a fixed base sets every tail current from a 10 uA reference, and its code trims the cutoff.

```
            +------------------------------------------------------------+
 iref ----->| tune_dac --(vbp)--> bias --> vtail vcas vbp vbn vsdc vcm --|---> vcm
 code0..4 ->|                                       | (to every integrator)
            |                                       v                    |
 inp, inn ->| P (1 int.) --> B1 (2 int.) --> B2 (2 int.) --> B3 (2 int.) |---> outp, outn
            +------------------------------------------------------------+
   integrator = 2 x gm_cell + split PMOS loads + dividers + cmfb_amp + 0.3 pF unit
```

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output, for a 500 fF load per side |
| vcm | output | common-mode reference (0.61 V at tt_1v20_27, 0.72 V at ss_1v14_m40, 0.50 V at ff_1v26_85); the driver's common mode follows it |
| code0 ... code4 | input | tuning code, static 1.2 V CMOS levels, code4 the MSB |
| iref | input | 10 uA reference current into the pin |
| vdd, vss | supply | 1.2 V +-5 %, ground |

## Results

All figures come from the schematic, in the CI sign-off run of commit 62ef2c3 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/outgmc7.toml`, signoff 1.6c). Each bench found its own best code, which was 12, 10 and 14 in the cutoff bench at tt, ss and ff. Offset is the sigma of 30 fixed-seed mismatch samples. Noise is an estimate from `.noise`.

| row | limit | tt_1v20_27 | ss_1v14_m40 | ff_1v26_85 |
|---|---|---|---|---|
| function gain, 150 mVppd at 5 MHz (dB) | -2.5 to 0.5 | -1.33 | -1.55 | -1.62 |
| -3 dB cutoff (MHz) | 48.5 to 51.5 | 50.34 | 50.53 | 49.61 |
| group-delay deviation to 50 MHz (%) | at most 4 | 0.70 | 2.00 | 0.76 |
| THD, 150 mVppd at 5 MHz (dBc) | at most -40 | -48.13 | -45.98 | -45.66 |
| output noise, 1 kHz to 100 MHz (uVrms) | at most 400 | 268.1 | | |
| output offset sigma (mV) | at most 12 | 7.02 | | |
| cmfb phase margin, worst of 7 positions at codes 0 and 31 (deg) | at least 55 | 70.4 | 75.6 | 64.2 |
| loaded transconductor DC gain (dB) | at least 26 | 29.39 | 29.12 | 27.63 |
| common-mode error 2 us after a 1 us supply ramp (mV) | at most 30 | 7.33 | 15.94 | 0.39 |
| the same at code 0 (mV, project row) | at most 30 | 6.45 | 14.74 | 4.22 |
| the same at code 31 (mV, project row) | at most 30 | 8.61 | 18.57 | 0.39 |
| supply power (mW) | at most 8 | 6.86 | | |
| model cutoff agreement (%) | at most 2 | not built | not built | not built |
| stretch: THD, 300 mVppd at 5 MHz (dBc) | at most -40 | -34.63 | -31.79 | -32.51 |
| stretch: dynamic range on the model (dB) | at least 50 | not built | | |

The verdict of that run was SIGNOFF OPEN: the model row, the stretch rows, the drawn core and two planted faults stand in `signoff/pending`. The planted fault with swapped cmfb inputs was caught by the startup row (643 mV at ss_1v14_m40 in an earlier `signoff run --only faults`).

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine (`signoff help`). It runs every bench of `signoff/outgmc7.toml` at the three corners, with the mismatch samples the rows ask for, and holds each figure to the locked limits in `signoff/outgmc7.limits.toml`. `signoff/integrator.toml` signs off the drawn integrator core alone: the kit's DRC, LVS against its schematic, the extraction and the `core_gain` row on the extracted netlist at the four corners (doc/layout.md). Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row, part and planted fault that is not finished.

## Set-up and use

ngspice 45 with OSDI, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT` must be installed. On a fresh machine, these two commands run the main job (the function bench at the typical corner) and pass the tests:

```
python3 -m pip install numpy scipy matplotlib pytest && make sim BENCH=function CORNER=tt_1v20_27
python3 -m pip install numpy scipy pytest && make test
```

| target | action |
|---|---|
| `make tables L=0.13,0.26,0.5` | gm/ID, intrinsic gain and fT tables of sg13_lv NMOS and PMOS under build/tables |
| `make admittance` | runs the admittance bench at tt_1v20_27 through `signoff sim` and writes its node figures into ip/node_admittance.toml |
| `make arrays` | regenerates the ip/cap_*.spice arrays with ip/cap_arrays.py from ip/node_admittance.toml |
| `make sim BENCH=thd CORNER=ss_1v14_m40` | one bench at one corner through `signoff sim` |
| `make degeneration` | THD at 150 and 300 mVppd at the four corners, for the design and for a copy whose triode gates are tied together (no signal control), as a table |
| `make test` | the tests of the measurement code and of the netlist rules |
| `make signoff` | the whole sign-off |
| `make layout` | draws the integrator core into build/layout/integrator.gds and redraws doc/integrator_layout.png |
| `make drc`, `make lvs` | the kit's DRC and the LVS of the drawn core, through `signoff run signoff/integrator.toml --only` |
| `make pex` | Magic's extraction of the core in build/extracted/integrator.spice, through `signoff extract`, and from it build/extracted/integrator_merged.spice with the fingers merged (layout/merge_fingers.py), which signoff/integrator.toml signs off |
| `make budget model sweeps datasheet` | not built yet; each fails with a message |

CI runs `.ci/run`, which installs the Python packages, checks that ngspice, `signoff` and the kit are present, runs `make test`, draws and extracts the core (`make layout pex`), runs the whole sign-off and prints `signoff/pending` and the run time of each bench.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block; the cap_*.spice arrays are generated by ip/cap_arrays.py from the node figures in ip/node_admittance.toml |
| layout/ | the gdstk script that draws the integrator core from the kit's PCells, and the finger merge of its extraction |
| benches/ | the ngspice decks of the sign-off rows; include/ holds the filter fixture, the code search and a bias copy for a section measured beside the filter; degeneration.py is the comparison without the signal control |
| meas/ | the raw-file reader, THD from an FFT and group delay from AC phase |
| tables/ | the gm/ID table generator |
| tests/ | tests of meas/, of the capacitor design, of the netlist rules and of the degeneration control cases; cases/ holds their inputs |
| signoff/ | the configurations of the filter and of the drawn core, the locked limits and the pending list |
| doc/ | the design review, the design failures and the drawn core |

## Netlist conventions

Every MOS carries ad, as, pd and ps. The filter blocks use the kit's own layout formula (0.34 um end and 0.38 um shared diffusion per finger), and tune_dac states its own rule at the top of its file. Every wired net carries an estimated wire capacitance of 0.1 fF per um of route, as a plain capacitor named `Cw_<net>`, which is the only plain element in ip/. The arrays' bottom plates sit on vss, and the bottom plates of the sense bypass and divider compensation capacitors carry 2 % of their value as an estimate.
