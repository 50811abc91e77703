# gm/ID tables

Every transistor in outgmc7 is sized from gm/ID tables of the SG13G2 low-voltage devices (sg13_lv_nmos and sg13_lv_pmos). `tables/gmid.py` writes one ngspice deck per device and length, runs it and stores the results under `build/tables`, which is not committed.

```
python3 tables/gmid.py --lengths 0.13,0.26,0.5 --out build/tables [--corner tt]
```

## Sweep conditions

Each deck sweeps |VGS| from 0 to 1.2 V in 10 mV steps at 27 degC with the `mos_tt` section of `cornerMOSlv.lib` (or the corner given). The device is one finger of W = 5 um with the kit's own junction areas and perimeters, |VDS| is held at 0.4 V and the bulk is tied to the source. The PMOS source sits at 1.2 V. gm, gds and the gate capacitances are taken from the PSP operating-point vectors of the inner instance (`@n.xm1.nsg13_lv_nmos[gm]`). Cgg is the model's intrinsic `cgg` plus the overlap terms `cgsol` and `cgdol`.

At |VGS| = 0.6 V every run compares gm and gds with central differences of the drain current (±5 mV) and Cgg with the gate current of a 1 MHz AC analysis. A deviation above 1 % fails the run. The deviations are listed in `summary.txt`.

## Outputs

`{nmos,pmos}_l{L}.csv` holds one row per sweep point. VGS and the threshold voltage are magnitudes for the PMOS.

| Column | Unit | Content |
|---|---|---|
| vgs | V | gate-source voltage |
| id_a | A | drain current |
| id_per_w_a_per_um | A/um | current density |
| gm_id | 1/V | gm/ID |
| gm_gds | V/V | intrinsic gain |
| ft_hz | Hz | gm/(2 pi Cgg) |
| vth_v | V | model threshold voltage at the sweep bias |
| gm_s, gds_s | S | transconductance and output conductance |
| cgg_f | F | total gate capacitance |

`summary.txt` gives VGS, current density, gain and fT at gm/ID = 8, 12, 16, 20 and 24 for every device and length. Near |VGS| = 1.2 V the device leaves saturation at this |VDS|, so gain and gm/ID fall steeply there.

## Lookup

```
python3 tables/gmid.py lookup --tables build/tables --device nmos --l 0.13 --gm-id 24
python3 tables/gmid.py lookup --tables build/tables --device nmos --l 0.13 --density 0.76
```

The first form interpolates along the part of the curve above the gm/ID peak. The second takes the density in uA/um. Current density and fT are interpolated on a log scale. No interpolation is done between lengths, and a target outside the table is an error.

A build or lookup exits with a non-zero status if ngspice is missing, a run reports an error, its output cannot be parsed or a check fails. The old tables are deleted before the runs start, and new ones are written only after every run has passed.
