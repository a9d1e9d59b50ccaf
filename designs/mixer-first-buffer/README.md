# mixer-first-buffer sizing

mixer-first-buffer is the same amplifier as tvws-rf-amp over the same band (470 to 698 MHz), driving 1 pF instead of 0.5 pF and held to a maximum gain of at least 6 dB instead of 12 dB. Every other row and all five corners are the same. `sizing.json` and the sizing report `sizing.md` are written by `broadstep size specs/mixer-first-buffer.toml` (`make resize DESIGN=mixer-first-buffer`) with the same optimiser, templates and layout generator as tvws-rf-amp, and `make size` in CI fails when they differ from what the optimiser writes.

## Why the sizing differs

Both designs are sized by the pattern search of commit 5afc45b (design note "Design equations and sizing", section "Optimiser"). Every finger is 4 um wide and 0.15 um long, and the loads are res_high_po sections 0.69 um wide, with their nominal resistance from the kit's model equations at 25 C.

| part | tvws-rf-amp | mixer-first-buffer |
|---|---|---|
| unit nfet, pfet | 3 and 6 fingers | 3 and 4 fingers |
| switch to in, nfet and pfet | 32 and 1 finger | 32 and 1 finger |
| switch to vb, nfet and pfet | 1 and 1 finger | 1 and 1 finger |
| replica nfet, pfet | 2 and 4 fingers | 2 and 3 fingers |
| Rup, Rdn | 2 sections of 2.97 um a side, 963 Ohm | 3 sections of 2.07 um a side, 501 Ohm |
| Rf | 10 kOhm | 10 kOhm |

The two sizings differ in the unit pfet, the replica and the load. The replica takes the drawable n:p ratio nearest to the units' with at most six fingers, so 2 and 3 fingers follow from units of 3 and 4.

Twice the load capacitance lowers the output pole for the same load, and the gain row of this design asks for 6 dB instead of 12 dB. Gain therefore does not hold the load up here. Every binding row keeps at least 1.15 times its target margin, and the smallest margin is step3_698_mc at tt with vb high (6.43 dB predicted against at most 7 dB, sizing report section "Margins"). Once every target holds, the search ranks candidates by their flatness, and the load sits at the lowest value the search allows (500 Ohm a side, design note "Design equations and sizing", section "Optimiser"). The bound of the search sets it, not a row. Even there the predicted flatness at code 3 and ss_hot is 1.34 dB against the 1 dB stretch row. The low load costs gain, which the 6 dB row allows (7.56 dB predicted at ss_hot and 698 MHz). The predicted noise is also higher than on tvws-rf-amp (1.66 against 1.55 nV/rtHz at ss_hot and 698 MHz) and keeps 17 % of margin. On tvws-rf-amp the smallest margin is that of the 12 dB gain row (gain_max_698 at ss_hot), and its load is 963 Ohm a side.

Up to commit bfc24a1 this design carried the SLSQP sizing: units of 4 and 4 fingers, switches to `in` of 32 and 13 fingers, switches to `vb` of 1 and 1, a replica of 3 and 3, and 3 sections of 2.315 um a side (539 Ohm).

## Extracted figures

The figures in this section and the next two come from `signoff run signoff/mixer-first-buffer.toml -j 4` on the work tree that became commit 5afc45b, run folder `build/signoff/resized/mixer-first-buffer`. The run passed lock, rebuilt, lef, lvs (64 devices and 7 ports match), drc, pex and spec (30 of 30 items), and ended SIGNOFF OPEN because 3 of the 9 planted faults are not caught (see "Planted faults"). Its drc check reports that antenna rules are not run and that density rules run only on cells marked for them, and the run gives no reason for either.

Every row on the extracted netlist (R and C), from that run (`spec/values.csv` in the run folder). Gains and steps are in dB, noise in nV/rtHz, current in mA and IIP3 in dBm.

| row | tt | ss_hot | ff_cold | sf | fs | limit |
|---|---|---|---|---|---|---|
| gain_max_470 | 13.2 | 9.34 | 13.7 | 13.0 | 13.4 | at least 6 |
| gain_max_698 | 12.1 | 7.77 | 13.1 | 11.8 | 12.2 | at least 6 |
| step1_470 | 6.07 | 5.85 | 6.13 | 5.96 | 6.09 | 5 to 7 |
| step2_470 | 6.16 | 6.04 | 6.17 | 6.01 | 6.26 | 5 to 7 |
| step3_470 | 6.37 | 6.27 | 6.33 | 6.20 | 6.54 | 5 to 7 |
| step1_698 | 5.99 | 5.76 | 6.11 | 5.92 | 5.96 | 5 to 7 |
| step2_698 | 6.11 | 5.95 | 6.15 | 5.98 | 6.17 | 5 to 7 |
| step3_698 | 6.33 | 6.12 | 6.32 | 6.18 | 6.44 | 5 to 7 |
| noise_470 | 1.13 | 1.67 | 0.916 | 1.13 | 1.15 | at most 2 |
| noise_698 | 1.09 | 1.67 | 0.867 | 1.10 | 1.12 | at most 2 |
| isolation, least of codes 0 to 3 at 470 MHz | 43.5 | 42.5 | 43.2 | 43.5 | 43.4 | at least 30 |
| isolation, least of codes 0 to 3 at 698 MHz | 41.9 | 41.1 | 41.9 | 41.9 | 41.9 | at least 30 |
| supply_current, greatest of codes 0 to 3 | 3.87 | 2.80 | 6.29 | 3.65 | 4.10 | at most 8 |
| iip3 | 5.25 | 2.73 | 7.38 | 5.35 | 3.57 | at least -5 |
| flatness_c3 (stretch) | 1.17 | 1.57 | 0.573 | 1.17 | 1.20 | at most 1 |

In the same run the 30 mismatch samples at tt gave steps from 5.68 dB (step1_698) to 6.50 dB (step3_470), and the least isolation was 41.13 dB (code 3, 698 MHz, ss_hot). The block measures 7,234 um2 (136.14 um by 53.135 um). The stretch flatness is met at every code at ff_cold and at code 0 at tt and fs, and missed elsewhere, most at ss_hot (1.24 dB at code 0 to 1.57 dB at code 3).

The tone testbench of the same run ran with the step and tolerances chosen on tvws-rf-amp and finished at all five corners. It measures IIP3 at code 3 at two levels, and the row takes the lower of the two intercepts. The fine-step reference runs of the step study were not repeated on this design.

| corner | IIP3 | IIP3 at -30 and -24 dBm a tone | IM3 slope |
|---|---|---|---|
| tt | 5.25 dBm | 5.25, 5.26 dBm | 2.99 |
| ss_hot | 2.73 dBm | 3.24, 2.73 dBm | 3.16 |
| ff_cold | 7.38 dBm | 7.50, 7.38 dBm | 3.04 |
| sf | 5.35 dBm | 5.35, 5.36 dBm | 2.99 |
| fs | 3.57 dBm | 3.71, 3.57 dBm | 3.04 |

## Prediction against extraction

The sizing report's figures (section "Predicted rows") against the extracted ones of the same run (run folder `build/signoff/resized/mixer-first-buffer`), in the units of the table above:

| figure | tt, predicted | tt, extracted | ss_hot, predicted | ss_hot, extracted | fs, predicted | fs, extracted |
|---|---|---|---|---|---|---|
| gain_max_470 | 13.0 | 13.2 | 8.90 | 9.34 | 13.2 | 13.4 |
| gain_max_698 | 11.9 | 12.1 | 7.56 | 7.77 | 12.1 | 12.2 |
| step1_698 | 6.02 | 5.99 | 6.04 | 5.76 | 6.10 | 5.96 |
| step3_470 | 6.17 | 6.37 | 6.24 | 6.27 | 6.35 | 6.54 |
| noise_470 | 1.09 | 1.13 | 1.65 | 1.67 | 1.13 | 1.15 |
| supply_current_c3 | 4.10 | 3.87 | 2.93 | 2.79 | 4.33 | 4.07 |
| flatness_c3 | 1.04 | 1.17 | 1.34 | 1.57 | 1.05 | 1.20 |

The sizing report does not predict IIP3. Against the sizing report's section "Every code", the extracted code 3 gain lies 0.09 to 0.44 dB above the prediction at every corner, most at ss_hot and 470 MHz, and the noise lies within 4.1 %. As on tvws-rf-amp, the predicted current lies above the extracted one, by 5 % at ss_hot to 9 % at ff_cold (6 % at tt), because the wiring allowance leaves the DC drop in the source wiring out.

The steps and the flatness move as they do on tvws-rf-amp.

- Step 3 at fs and 470 MHz reaches 6.54 dB against 6.35 dB predicted, 0.46 dB from the 7 dB limit, so the optimiser's 0.5 dB step target is not held after extraction there. Under mismatch step3_470_mc reaches 6.5045 dB against 6.40 dB predicted with vb high, which leaves 0.4955 dB, just short of the target.
- Step 1 at ss_hot lies 0.22 dB (470 MHz) and 0.28 dB (698 MHz) below the prediction.
- The flatness at ss_hot and code 3 is 1.57 dB extracted against 1.34 dB predicted.

Every row still passes.

## Planted faults

The four layout faults of tvws-rf-amp are entered on this design with the same patches. In the same run (run folder `build/signoff/resized/mixer-first-buffer`, each entry under `faults/`) 6 of the 9 were caught:

| entry | caught | figure |
|---|---|---|
| half-width-slice-lvs | yes | S0's nfet W = 12 um in the schematic, 6 um in the layout |
| half-width-slice-step1-470, -step1-698 | yes | step 1 from 7.60 to 8.50 dB at 470 MHz and 7.46 to 8.45 dB at 698 MHz, outside the limit at every corner (predicted at least 7.74 dB) |
| half-length-load-lvs | yes | Rup and Rdn L = 2.07 um in the schematic, 1.035 um in the layout |
| half-length-load-gain-max-698 | no | 6.54 dB at ss_hot, above the 6 dB limit (predicted 5.90 dB) |
| output-short-lvs | yes | the ports out and vdd are shorted |
| output-short-gain-max-470, -supply-current-c3 | no | signoff can't extract a layout with out shorted to vdd |
| guard-ring | yes | the guard-ring check prints "no p+ tap" |

Each entry runs only its own row. The step 1 figures of the half-width fault come from the entry that judges them, against the nfet column of the sizing report's section "Planted faults, predicted":

| corner | step1_470, extracted | step1_470, predicted | step1_698, extracted | step1_698, predicted |
|---|---|---|---|---|
| tt | 8.11 dB | 7.91 dB | 7.96 dB | 7.86 dB |
| ss_hot | 7.60 dB | 7.85 dB | 7.46 dB | 7.80 dB |
| ff_cold | 8.50 dB | 7.92 dB | 8.45 dB | 7.91 dB |
| sf | 8.17 dB | 7.98 dB | 8.09 dB | 7.96 dB |
| fs | 7.91 dB | 7.81 dB | 7.70 dB | 7.74 dB |

The sizing report predicted that gain_max_698 would catch the half-length load at ss_hot by 0.10 dB (5.90 dB against at least 6 dB). On the extracted netlist the fault costs 1.23 dB there (7.77 to 6.54 dB) against 1.66 dB predicted (7.56 to 5.90 dB), and the row misses it by 0.54 dB. The other corners stay above 10 dB. The gain row does not catch a half-length load against its 6 dB limit on the extracted netlist, so that entry stays on the pending list (`signoff/pending`) with these figures, and lvs catches the fault. The design keeps its margin.

The two output-short spec entries are on the same pending list. signoff can't extract a layout whose ports `out` and `vdd` are shorted, so the rows get no value and the entries are not counted as caught. lvs catches the short (entry output-short-lvs).
