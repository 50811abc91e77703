| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transient gain of the whole filter for a 150 mVppd, 5 MHz tone at the best code | at least -2.5, at most 0.5 | -1.0896 | dB | tt_1v20_27 | -1.0896 | -1.0896 | met on the schematic |
| -3 dB cutoff at the best tuning code | at least 48.5, at most 51.5 | 49.471 | MHz | ff_1v26_85 | 49.471 | 50.142 | met on the schematic |
| untrimmed differential output offset, fixed-seed mismatch | at most 12 | 7.2298 | mV | tt_1v20_27, sigma of 30 samples | 7.2298 | 7.2298 | met on the schematic |
| supply power at the best code, from a transient | at most 8 | 7.181 | mW | tt_1v20_27 | 7.181 | 7.181 | met on the schematic |
| the model's cutoff against the transistors' at the same corner and code | at most 2 | 1.6792 | % | ff_1v26_85 | 0.11671 | 1.6792 | met on the schematic |
| THD for a 300 mVppd, 5 MHz input at the best code | at most -40 | -33.52 | dBc | ff_1v26_85 | -37.62 | -33.52 | missed on the schematic (stretch) |
| 300 mVppd full scale over integrated noise, on the model | at least 50 |  | dB |  |  |  | not measured (stretch) |
| largest integrator output common-mode error from vcm at the operating point, fixed-seed mismatch, every sample | at most 30 | 14.818 | mV | tt_1v20_27 sample 2 | 7.1995 | 14.818 | met on the schematic |
| -3 dB cutoff at the best tuning code, at every crossing of temperature and supply | at least 48.5, at most 51.5 | 49.249 | MHz | tt_1v20_27 temp=-40 vdd=1.14 | 49.249 | 50.459 | met on the schematic |
