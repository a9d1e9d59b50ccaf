# mixer-first-buffer sizing

mixer-first-buffer is the same amplifier as tvws-rf-amp over the same band (470 to 698 MHz), driving 1 pF instead of 0.5 pF and held to a maximum gain of at least 6 dB instead of 12 dB. Every other row and all five corners are the same. `sizing.json` and the sizing report `sizing.md` are written by `broadstep size specs/mixer-first-buffer.toml` (`make resize DESIGN=mixer-first-buffer`) with the same optimiser, templates and layout generator as tvws-rf-amp, and `make size` in CI fails when they differ from what the optimiser writes.

## Why the sizing differs

| part | tvws-rf-amp | mixer-first-buffer |
|---|---|---|
| unit nfet, pfet | 2 and 8 fingers of 4 um | 4 and 4 fingers of 4 um |
| switch to in, nfet and pfet | 32 and 9 fingers | 32 and 13 fingers |
| switch to vb, nfet and pfet | 6 and 13 fingers | 1 and 1 finger |
| replica nfet, pfet | 1 and 4 fingers | 3 and 3 fingers |
| Rup, Rdn | 2 sections of 4.605 um a side, 1.35 kOhm | 3 sections of 2.315 um a side, 539 Ohm |
| Rf | 10 kOhm | 10 kOhm |

Twice the load capacitance puts the output pole at half the frequency for the same load, so the optimiser lowers the load to 539 Ohm a side (270 Ohm at `out`) to hold the 698 MHz gain and the flatness at ss_hot. The lower load costs gain, which the 6 dB row allows, and it raises the load's share of the input-referred noise. The optimiser's point has a stronger nfet (four fingers) and a smaller pfet (four fingers), and the current row binds at ff_cold (7.2 mA predicted against 8 mA, exactly its 10 % target margin). Its switches to `vb` have one finger each, which the lower output impedance allows because `out` couples less onto the disabled gates. The replica keeps the unit's new 1:1 ratio.

The smallest margin of the sizing is supply_current_c3 at ff_cold, and every binding row holds its target margin at every corner (sizing report, section "Margins").

## Extracted figures

Every row on the extracted netlist (R and C), from `signoff run signoff/mixer-first-buffer.toml -j 4` on the work tree that became the commit adding this design. The run passed lock, drc, lvs, pex, lef, rebuilt and spec (30 of 30). Gains, steps and isolation are in dB, noise in nV/rtHz, current in mA and IIP3 in dBm.

| row | tt | ss_hot | ff_cold | sf | fs | limit |
|---|---|---|---|---|---|---|
| gain_max_470 | 14.4 | 10.7 | 14.8 | 14.2 | 14.6 | at least 6 |
| gain_max_698 | 13.2 | 9.07 | 14.2 | 13.0 | 13.4 | at least 6 |
| step1_470 | 5.87 | 5.66 | 6.00 | 5.74 | 5.92 | 5 to 7 |
| step2_470 | 6.01 | 5.85 | 6.08 | 5.85 | 6.13 | 5 to 7 |
| step3_470 | 6.29 | 6.17 | 6.29 | 6.10 | 6.48 | 5 to 7 |
| step1_698 | 5.78 | 5.56 | 5.96 | 5.69 | 5.79 | 5 to 7 |
| step2_698 | 5.94 | 5.76 | 6.06 | 5.80 | 6.02 | 5 to 7 |
| step3_698 | 6.24 | 6.02 | 6.27 | 6.06 | 6.36 | 5 to 7 |
| noise_470 | 1.04 | 1.52 | 0.846 | 1.05 | 1.06 | at most 2 |
| noise_698 | 1.01 | 1.52 | 0.801 | 1.02 | 1.03 | at most 2 |
| isolation, least of codes 0 to 3 at 470 MHz | 42.3 | 41.6 | 41.9 | 42.3 | 42.2 | at least 30 |
| isolation, least of codes 0 to 3 at 698 MHz | 40.6 | 40.2 | 40.4 | 40.6 | 40.6 | at least 30 |
| supply_current, greatest of codes 0 to 3 | 4.00 | 2.81 | 6.57 | 3.77 | 4.22 | at most 8 |
| iip3 | 4.59 | 4.15 | 5.98 | 4.70 | 3.66 | at least -5 |
| flatness_c3 (stretch) | 1.16 | 1.58 | 0.545 | 1.16 | 1.19 | at most 1 |

The 30 mismatch samples at tt gave steps from 5.53 dB (step1_698) to 6.41 dB (step3_470). The block measures 7,234 um2. The stretch flatness is missed at ss_hot at every code (1.24 to 1.58 dB) and reaches 1.16 dB at tt and sf at code 3.

The two-tone testbench ran with the step and tolerances chosen on tvws-rf-amp and finished at all five corners, with IM3 slopes of 3.00, 3.15, 3.04, 3.00 and 3.01 (tt, ss_hot, ff_cold, sf, fs). The fine-step reference runs of the step study were not repeated on this design.

## Prediction against extraction

| figure | tt, predicted | tt, extracted | ss_hot, predicted | ss_hot, extracted |
|---|---|---|---|---|
| gain_max_470 | 14.1 | 14.4 | 10.2 | 10.7 |
| gain_max_698 | 13.0 | 13.2 | 8.76 | 9.07 |
| step1_470 | 5.84 | 5.87 | 5.87 | 5.66 |
| step3_470 | 6.04 | 6.29 | 6.11 | 6.17 |
| noise_470 | 1.03 | 1.04 | 1.52 | 1.52 |
| supply_current_c3 | 4.25 | 4.00 | 2.94 | 2.81 |

The sizing report does not predict IIP3. As on tvws-rf-amp, the predicted current lies above the extracted one (6 % at tt), because the wiring allowance leaves the DC drop in the source wiring out.

## Planted faults

The four layout faults of tvws-rf-amp are entered on this design with the same patches. In the same run:

| entry | caught | figure |
|---|---|---|
| half-width-slice-lvs, -step1-470, -step1-698 | yes | step 1 from 7.67 to 8.55 dB at 470 MHz and 7.51 to 8.47 dB at 698 MHz (predicted at least 7.84 dB) |
| half-length-load-lvs | yes | Rup and Rdn L = 2.315 um in the schematic, 1.155 um in the layout |
| half-length-load-gain-max-698 | no | 7.88 dB at ss_hot, above the 6 dB limit (predicted 7.18 dB) |
| output-short-lvs | yes | the ports out and vdd are shorted |
| output-short-gain-max-470, -supply-current-c3 | no | signoff can't extract a layout with out shorted to vdd |
| guard-ring | yes | the guard-ring check prints "no p+ tap" |

The gain row can't catch a half-length load at 6 dB, so that entry stays on the pending list with its figures and lvs catches the fault. The design keeps its margin.
