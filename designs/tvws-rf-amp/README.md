# tvws-rf-amp sizing

`sizing.json` and the sizing report `sizing.md` are written by `broadstep size specs/tvws-rf-amp.toml` (`make resize`), and `make size` in CI fails when they differ from what the optimiser writes. The report gives the predicted figure of every row at every corner, the margins that hold and the predicted figures of the planted layout faults. The design note "Design equations and sizing" describes the model and the optimiser.

## Sizing

Since commit 5afc45b the sizing comes from the pattern search on the drawn grid, which replaced SLSQP (design note "Design equations and sizing", sections "Optimiser" and "Why not SLSQP"). The table compares it with the SLSQP sizing that was committed up to commit bfc24a1. Every finger is 4 um wide and 0.15 um long, and the loads are res_high_po sections 0.69 um wide, with their nominal resistance from the kit's model equations at 25 C.

| part | SLSQP, up to commit bfc24a1 | pattern search, from commit 5afc45b |
|---|---|---|
| unit nfet, pfet | 2 and 8 fingers | 3 and 6 fingers |
| switch to in, nfet and pfet | 32 and 9 fingers | 32 and 1 finger |
| switch to vb, nfet and pfet | 6 and 13 fingers | 1 and 1 finger |
| replica nfet, pfet | 1 and 4 fingers | 2 and 4 fingers |
| Rup, Rdn | 2 sections of 4.605 um a side, 1.35 kOhm | 2 sections of 2.97 um a side, 963 Ohm |

Rf (10 kOhm), the vb decoupling capacitor and the control inverters are the same in both. The units are back at the 3 and 6 fingers of the hand sizing, which is also where the search starts. The smallest margin of the sizing is gain_max_698 at ss_hot (13 dB predicted against at least 12 dB, 1.01 times its 1 dB target, sizing report section "Margins"). Once every target holds, the search ranks candidates by their flatness, and this gain row is the one with the least room left to give up for it. The predicted flatness at code 3 and ss_hot is 1.27 dB, against 1.80 dB for the SLSQP sizing with the same model (design note "Design equations and sizing", section "Why not SLSQP").

## Extracted figures

The figures in this section and the next two come from `signoff run signoff/tvws-rf-amp.toml -j 4` on the work tree that became commit 5afc45b, run folder `build/signoff/resized/tvws-rf-amp`. The run passed lock, rebuilt, lef, lvs (62 devices and 7 ports match), drc, pex and spec (30 of 30 items), and ended SIGNOFF OPEN because 2 of the 9 planted faults are not caught (see "Planted faults"). Its drc check reports that antenna rules are not run and that density rules run only on cells marked for them, and the run gives no reason for either.

Code 3 gain, steps, supply current and noise on the extracted netlist (R and C), from that run (`spec/values.csv` in the run folder):

| corner | gain 470 MHz | gain 698 MHz | steps 1, 2, 3 at 470 MHz | steps 1, 2, 3 at 698 MHz | current | noise 470 MHz | noise 698 MHz |
|---|---|---|---|---|---|---|---|
| tt | 16.86 dB | 16.14 dB | 6.03, 6.21, 6.53 dB | 5.95, 6.17, 6.55 dB | 3.59 mA | 1.02 nV/rtHz | 1.00 nV/rtHz |
| ss_hot | 14.42 dB | 13.05 dB | 5.86, 6.14, 6.57 dB | 5.78, 6.04, 6.38 dB | 2.24 mA | 1.53 nV/rtHz | 1.53 nV/rtHz |
| ff_cold | 15.78 dB | 15.53 dB | 6.07, 6.15, 6.31 dB | 6.05, 6.15, 6.35 dB | 6.31 mA | 0.83 nV/rtHz | 0.79 nV/rtHz |
| sf | 16.62 dB | 15.89 dB | 6.02, 6.16, 6.39 dB | 5.99, 6.15, 6.42 dB | 3.29 mA | 1.02 nV/rtHz | 1.00 nV/rtHz |
| fs | 16.99 dB | 16.21 dB | 5.95, 6.22, 6.69 dB | 5.85, 6.15, 6.62 dB | 3.88 mA | 1.08 nV/rtHz | 1.05 nV/rtHz |

In the same run the 30 mismatch samples at tt gave steps from 5.82 to 6.66 dB, and reverse isolation was at least 40.54 dB (code 3, 698 MHz, ss_hot). The stretch flatness is met at code 0 at every corner (0.99 dB at ss_hot) and missed at ss_hot from code 1 up, reaching 1.37 dB at code 3. The block measures 6,982 um2 (136.14 um by 51.285 um), so it meets the stretch area row but not the 60 um side goal of the plan.

The tone testbench of the same run measured IIP3 at code 3 at two levels, and the row takes the lower of the two intercepts. The row asks for at least -5 dBm, and ss_hot is the worst corner with 5.85 dB to spare.

| corner | IIP3 | IIP3 at -30 and -24 dBm a tone | IM3 slope |
|---|---|---|---|
| tt | 4.31 dBm | 4.43, 4.31 dBm | 3.04 |
| ss_hot | 0.85 dBm | 1.27, 0.85 dBm | 3.13 |
| ff_cold | 11.33 dBm | 11.79, 11.33 dBm | 3.15 |
| sf | 4.42 dBm | 4.55, 4.42 dBm | 3.04 |
| fs | 2.06 dBm | 2.31, 2.06 dBm | 3.08 |

## Prediction against extraction

The sizing report's figures (sections "Predicted rows" and "Every code") against the extracted ones of the same run (run folder `build/signoff/resized/tvws-rf-amp`). Gains and steps are in dB, noise in nV/rtHz and current in mA.

| figure | tt, predicted | tt, extracted | ss_hot, predicted | ss_hot, extracted | fs, predicted | fs, extracted |
|---|---|---|---|---|---|---|
| gain_max_470 | 16.8 | 16.9 | 14.3 | 14.4 | 17.0 | 17.0 |
| gain_max_698 | 16.1 | 16.1 | 13.0 | 13.0 | 16.3 | 16.2 |
| step1_698 | 6.01 | 5.95 | 6.01 | 5.78 | 6.00 | 5.85 |
| step3_470 | 6.25 | 6.53 | 6.41 | 6.57 | 6.42 | 6.69 |
| step3_698 | 6.31 | 6.55 | 6.30 | 6.38 | 6.42 | 6.62 |
| noise_470 | 1.01 | 1.02 | 1.53 | 1.53 | 1.07 | 1.08 |
| supply_current_c3 | 3.83 | 3.59 | 2.33 | 2.24 | 4.14 | 3.88 |
| flatness_c3 | 0.677 | 0.726 | 1.27 | 1.37 | 0.703 | 0.781 |

The model still gives the code 3 gain within 0.14 dB and the noise within 2.8 % at every corner, much as it did for the SLSQP sizing (0.13 dB and 3.5 % on `signoff run signoff/tvws-rf-amp.toml` through `.ci/run` in a clean clone at commit e31e695).

The steps and the flatness sit further from the prediction than before.

- Step 3 on the extracted netlist lies 0.08 to 0.28 dB above the prediction at every corner, and step 1 at ss_hot lies 0.19 dB (470 MHz) and 0.23 dB (698 MHz) below it. With the SLSQP sizing every step came within 0.13 dB of its prediction (its sizing report at commit bfc24a1 against the same CI run of commit e31e695).
- Step 3 reaches 6.69 dB at fs and 470 MHz, 0.31 dB from the 7 dB limit, against 6.42 dB predicted. The optimiser's 0.5 dB step target is therefore not held after extraction there, nor for step 3 at fs and 698 MHz (6.62 dB), at tt (6.53 and 6.55 dB) and at ss_hot and 470 MHz (6.57 dB).
- Under mismatch, step3_698_mc reaches 6.66 dB against 6.47 dB predicted with vb high, 0.34 dB from the limit.
- The flatness at ss_hot and code 3 is 1.37 dB extracted against 1.27 dB predicted.

The predicted supply current lies above the extracted one at every corner, by 4 % at ss_hot to 11 % at ff_cold (7 % at tt), because the wiring allowance leaves the DC drop in the source wiring out. Reverse isolation at code 3 and 698 MHz is 1.7 to 2.3 dB below the prediction and keeps 10.5 dB of margin. Every row still passes.

The wiring allowance was read from the layout of commit 710952b and is held for every new sizing (design note "Design equations and sizing", section "Wiring allowance"). We have not traced which part of the new layout's wiring moves step 3.

## Planted faults

The four layout faults are planted through signoff as nine entries, with the patches in `tests/faults/`. In the same run (run folder `build/signoff/resized/tvws-rf-amp`, each entry under `faults/`) 7 of the 9 were caught:

| entry | caught | figure |
|---|---|---|
| half-width-slice-lvs | yes | S0's nfet W = 12 um in the schematic, 6 um in the layout |
| half-width-slice-step1-470, -step1-698 | yes | step 1 from 7.52 to 8.17 dB at 470 MHz and 7.41 to 8.12 dB at 698 MHz, outside the limit at every corner (predicted at least 7.57 dB) |
| half-length-load-lvs | yes | Rup and Rdn L = 2.97 um in the schematic, 1.485 um in the layout |
| half-length-load-gain-max-698 | yes | 11.62 dB at ss_hot, under the 12 dB limit (predicted 11.34 dB) |
| output-short-lvs | yes | the ports out and vdd are shorted |
| output-short-gain-max-470, -supply-current-c3 | no | signoff can't extract a layout with out shorted to vdd |
| guard-ring | yes | the guard-ring check prints "no p+ tap" |

Each entry runs only its own row. The step 1 figures of the half-width fault come from the entry that judges them, against the nfet column of the sizing report's section "Planted faults, predicted":

| corner | step1_470, extracted | step1_470, predicted | step1_698, extracted | step1_698, predicted |
|---|---|---|---|---|
| tt | 7.90 dB | 7.72 dB | 7.76 dB | 7.68 dB |
| ss_hot | 7.52 dB | 7.68 dB | 7.41 dB | 7.64 dB |
| ff_cold | 8.17 dB | 7.71 dB | 8.12 dB | 7.69 dB |
| sf | 8.00 dB | 7.80 dB | 7.92 dB | 7.78 dB |
| fs | 7.70 dB | 7.62 dB | 7.55 dB | 7.57 dB |

The least extracted figure is 7.41 dB (step1_698 at ss_hot), 0.41 dB over the limit, where the report predicted its least at fs (7.57 dB). The half-length load leaves gain_max_698 above 12 dB at every corner except ss_hot, as predicted.

The two output-short spec entries are on the pending list (`signoff/pending`). signoff can't extract a layout whose ports `out` and `vdd` are shorted, so the rows get no value and the entries are not counted as caught. lvs catches the short (entry output-short-lvs).

## Hand sizing up to commit dfcd62c

Before the optimiser, the sizing was set by schematic and extracted runs. The rest of this note records that sizing and the wire resistance study made with it, from which the model's wiring allowance was read. Its figures belong to that sizing (units of 3 nfet and 6 pfet fingers, a switch to `in` of 12 nfet and 2 pfet fingers, and 2.4 kOhm a side of load), not to the committed one.

We started from the hand-budget point of the architecture that met the rows at ss_hot and ff_cold: units of 12 um nfet and 24 um pfet, a switch to `in` of 24 um nfet and 8 um pfet per unit, and Rup = Rdn = 1.2 kOhm. Rounded to whole fingers of 2 um (nfet) and 4 um (pfet), with one-finger switches to `vb`, that point missed step 3 at 470 MHz on the schematic at ss_hot (7.08 dB, `signoff sim signoff/tvws-rf-amp.toml ac --schematic` at commit b01b290). With two-finger switches to `vb` it also missed the noise rows (2.09 nV/rtHz at ss_hot, the same run on an uncommitted copy of sizing.json). The first extraction then showed two more misses (doc/design_review.rst, row E1). We changed five things, each checked with `signoff sim signoff/tvws-rf-amp.toml ac --schematic` and then with `signoff run`.

- The nfet finger width went from 2 um to 4 um. The unit nfet stays at 12 um (3 fingers), so it now sits in the 3 to 5 um model bin, like the pfet. This gave about 1 dB more gain at ss_hot and a smaller step spread under mismatch.
- The switch to `in` went from 24 um to 48 um of nfet (12 fingers). Its thermal noise was the largest term at ss_hot.
- The switch to `vb` went to 16 um nfet and 32 um pfet (4 and 8 fingers). A weak switch lets `out`, and `in` through the strap capacitance of the off switch, reach the gates of the disabled units. That lifts the gain at the low codes and squeezed step 1 to 4.5 dB at ss_hot after extraction.
- The `vb` decoupling capacitor went from 16 fingers of 4 um by 4 um to 64 fingers of 4 um by 2 um (about 4 pF). The shorter gate keeps the channel resistance of the capacitor low at 698 MHz.
- Rup and Rdn went from 1.2 kOhm to 2.4 kOhm (one res_high_po section a side). At 698 MHz the code 3 gain is set by gm over the total capacitance on `out`, and a smaller load conductance lifts it there. With 1.2 kOhm, gain_max_698 at ss_hot was 11.8 dB after extraction (`signoff run` in a clean clone at commit 1d8de6b). The stretch flatness row pays for this.

Rf is one res_xhigh_po section, 0.69 um wide and 3.17 um long (10.0 kOhm from the kit's model equations at 25 C). Rup and Rdn are each one res_high_po section 0.69 um wide and 3.975 um long (2.4 kOhm). The replica has one nfet and two pfet fingers, the same n:p ratio as a unit.

### Schematic figures

Worst case over the five corners and the 30 mismatch samples, from `signoff sim signoff/tvws-rf-amp.toml ac --schematic` at commit 30297c5.

| row | worst | corner | limit |
|---|---|---|---|
| gain_max_470 | 17.22 dB | ff_cold | at least 12 dB |
| gain_max_698 | 15.52 dB | ss_hot | at least 12 dB |
| steps, corners | 6.10 to 6.25 dB | ss_hot | 5 to 7 dB |
| steps, mismatch | 5.88 to 6.72 dB | tt | 5 to 7 dB |
| noise_470, noise_698 | 1.65 nV/rtHz | ss_hot | at most 2 nV/rtHz |
| isolation | 41.0 dB | ss_hot, code 3, 698 MHz | at least 30 dB |
| supply current | 6.03 mA | ff_cold | at most 8 mA |
| flatness (stretch) | 1.87 dB | ss_hot | at most 1 dB |

### Wire resistance

Magic's RC extraction puts the resistance of every wire, contact and gate finger between the schematic's devices. On the first layout this added 31 % to the code 3 noise at tt and took 8 % of the supply current. We cut it in the layout generator and kept the sizing.

| figure at code 3 | schematic | C only, before | RC, before | C only, after | RC, after |
|---|---|---|---|---|---|
| noise at 470 MHz, tt | 0.952 nV/rtHz | 0.953 | 1.248 | 0.953 | 1.074 |
| noise at 698 MHz, tt | 0.921 nV/rtHz | 0.922 | 1.230 | 0.923 | 1.048 |
| noise at 470 MHz, ss_hot | 1.651 nV/rtHz | 1.667 | 1.903 | 1.676 | 1.761 |
| noise at 698 MHz, ss_hot | 1.655 nV/rtHz | 1.688 | 1.932 | 1.706 | 1.784 |
| supply current, tt | 3.146 mA | 3.146 | 2.902 | 3.146 | 2.962 |
| supply current, ss_hot | 1.705 mA | 1.705 | 1.629 | 1.705 | 1.648 |
| gain at 698 MHz, ss_hot | 15.52 dB | 14.31 | 13.90 | 13.99 | 14.06 |

The schematic column is the study's schematic run below, which matches `signoff sim signoff/tvws-rf-amp.toml ac --schematic`. The other columns come from `signoff sim signoff/tvws-rf-amp.toml ac --samples 0` (RC) and from the same command on a copy of the configuration that sets `parasitics = "c"` (C only), at commit 3f4a6aa (before) and at commit e6c65d2 (after). After the change the RC netlist is 13 % over the schematic's noise at tt and 7 % (470 MHz) to 8 % (698 MHz) over it at ss_hot, against 31 % and 15 to 17 % before. The supply current is 5.8 % under the schematic at tt and 3.3 % under it at ss_hot, against 7.8 % and 4.5 % before. The noise row at ss_hot now keeps 11 % of margin.

The layout changed in four ways.

- The fingers of the unit devices are contacted at both ends. A second gate bar runs along the far side of the fingers, and each bar has a met3 strap with a via stack at every pad column that no other line crosses, tied to the g line. Magic lumps the poly from the contact to the middle of each finger, so a 4 um finger contacted at one end extracts as about the contact (152 Ohm) and 2.2 um of 0.15 um poly (about 720 Ohm at 48.2 Ohm/sq, the values of the kit's Magic technology file). A single 4 um finger drawn on its own and extracted with sign-off's Magic settings gave 918 Ohm from its contact, and 466 Ohm with a bar at each end. That test layout is not kept in the project.
- The `in` port sits on a met3 bus over the nfet switches to `in`, with a via stack on each of their `in` strips. It was at the middle of the top `in` rail, so the current of the nfet switches, which carry most of the signal, ran through the met2 ties between the slices.
- The `vdd` and `vss` ports sit on the met3 straps over the tap bars that feed the inverter's sources, not on the rails over the rings. Those straps are 1 um tall and grow away from the units.
- Rows move apart where a gate strap needs met3 spacing from a supply strap or from the `out` stack at the well seam.

The study (`make parasitics`, which runs `broadstep parasitics specs/tvws-rf-amp.toml`) at commit e6c65d2 shorts one net's wire resistors at a time. The tables below show one of the study's two noise share columns and one of its two gain share columns, and keep the nets whose share reaches 1 % in one of them or in the current share. At tt the eight unit gate nets each hold about 9 % of the added noise.

| tt | noise 470 MHz | noise 698 MHz | gain 698 MHz | current | noise share 470 MHz | current share | gain share 698 MHz |
|---|---|---|---|---|---|---|---|
| schematic | 0.952 | 0.921 | 18.37 dB | 3.146 mA | | | |
| RC as extracted | 1.074 | 1.048 | 17.54 dB | 2.962 mA | | | |
| every wire shorted | 0.952 | 0.922 | 18.02 dB | 3.146 mA | 99.8 % | 100.0 % | 58.6 % |
| vdd shorted | 1.059 | 1.035 | 17.63 dB | 3.046 mA | 12.4 % | 45.5 % | 11.1 % |
| one unit gate net shorted (each of eight) | 1.063 | 1.037 | 17.55 dB | 2.962 mA | 8.7 to 8.9 % | 0.0 % | 1.1 % |
| in shorted | 1.065 | 1.038 | 17.56 dB | 2.962 mA | 7.8 % | 0.0 % | 2.2 % |
| vss shorted | 1.065 | 1.038 | 17.80 dB | 3.034 mA | 7.4 % | 39.2 % | 31.8 % |
| out shorted | 1.072 | 1.046 | 17.57 dB | 2.981 mA | 1.3 % | 10.5 % | 3.3 % |

| ss_hot | noise 470 MHz | noise 698 MHz | gain 698 MHz | current | noise share 470 MHz | current share | gain share 698 MHz |
|---|---|---|---|---|---|---|---|
| schematic | 1.651 | 1.655 | 15.52 dB | 1.705 mA | | | |
| RC as extracted | 1.761 | 1.784 | 14.06 dB | 1.648 mA | | | |
| every wire shorted | 1.660 | 1.673 | 14.58 dB | 1.705 mA | 92.2 % | 100.0 % | 35.8 % |
| vss shorted | 1.741 | 1.760 | 14.33 dB | 1.671 mA | 19.1 % | 40.4 % | 18.3 % |
| one unit gate net shorted (each of eight) | 1.753 | 1.776 | 14.07 dB | 1.648 mA | 7.4 to 7.5 % | 0.0 % | 0.7 % |
| in shorted | 1.754 | 1.775 | 14.09 dB | 1.648 mA | 7.1 % | 0.0 % | 1.8 % |
| b3 shorted | 1.760 | 1.781 | 14.07 dB | 1.648 mA | 1.3 % | 0.0 % | 1.0 % |
| out shorted | 1.761 | 1.784 | 14.07 dB | 1.654 mA | 0.5 % | 10.3 % | 0.4 % |
| vdd shorted | 1.764 | 1.795 | 14.05 dB | 1.674 mA | -2.8 % | 46.5 % | -0.5 % |
| vb shorted | 1.768 | 1.798 | 13.95 dB | 1.648 mA | -6.3 % | 0.1 % | -7.8 % |

Noise is in nV/rtHz. Shares do not add up to 100 %, because the nets interact. At ss_hot, shorting `vdd` or `vb` alone raises the noise, and every wire shorted still leaves the C-only loss.

#### What is left

The plan asks for the RC netlist within 5 % of the schematic's noise and 3 % of its current at tt and at ss_hot. Only the ss_hot current comes close. Two things hold the rest, and neither yields to wiring at this sizing.

- The gate fingers. The eight gate nets hold 70 % of the added noise at tt. Half a 4 um finger is 13.3 squares of poly, 643 Ohm, so a finger contacted at both ends cannot extract below about 320 Ohm. With its two contacts and the poly between each bar and the diffusion it comes to about 435 Ohm by the same arithmetic, so only about a quarter of the gate resistance is left to win at this finger width.
- The sources. Shorting `vdd` or `vss` gives back 85 % of the lost current between them. We estimated at low frequency on the RC netlist at commit e6c65d2, with each source terminal fed its finger's share of the transconductance, that about 70 % of the resistance of those nets lies in the resistors that join a source terminal to its strip (a short script, not kept in the project). A 4 um source strip has twelve contacts of 185 Ohm (n+) or 585 Ohm (p+), 15 or 49 Ohm in parallel, and Magic adds the diffusion between them. They are set by the 0.33 um source diffusion with one column of contacts.

Narrower fingers cut the gate resistance with the square of the finger width, but the model gives a 2 um finger less current and more noise per um. We drew the nfets at 2 um and the pfets at 4 um from a copy of `sizing.json` at commit e6c65d2 (not committed). The RC netlist then came within 8.1 % of its own schematic at tt and 4.7 to 6.1 % at ss_hot, but its ss_hot noise was 1.814 and 1.840 nV/rtHz and its gain at 698 MHz 13.56 dB (`signoff sim signoff/tvws-rf-amp.toml ac --samples 0` on that copy), worse than the 4 um layout. The schematic of that copy had 1.732 and 1.734 nV/rtHz at ss_hot, and a schematic with 2 um fingers for both device types already has 1.766 nV/rtHz at 470 MHz at ss_hot (`signoff sim ... ac --schematic` on such a copy, netlist generator as at commit 3f4a6aa), more than the 4 um layout after extraction. We kept the 4 um fingers. Reaching 5 % at tt with them would take wider source diffusions with two contact columns and a gate model that sees the poly as distributed, which Magic's extraction does not.

### Extracted figures

Code 3 gain, steps, supply current and noise on the extracted netlist (R and C), from `signoff run signoff/tvws-rf-amp.toml` through `.ci/run` in a clean clone at commit 710952b, whose layout is that of commit e6c65d2. Each run writes the full table to `build/signoff/tvws-rf-amp/spec/table.md`.

| corner | gain 470 MHz | gain 698 MHz | steps 1, 2, 3 at 470 MHz | steps 1, 2, 3 at 698 MHz | current | noise 470 MHz | noise 698 MHz |
|---|---|---|---|---|---|---|---|
| tt | 18.58 dB | 17.54 dB | 6.15, 6.25, 6.30 dB | 6.13, 6.23, 6.29 dB | 2.96 mA | 1.07 nV/rtHz | 1.05 nV/rtHz |
| ss_hot | 16.37 dB | 14.06 dB | 6.19, 6.23, 6.30 dB | 6.12, 6.15, 6.19 dB | 1.65 mA | 1.76 nV/rtHz | 1.78 nV/rtHz |
| ff_cold | 16.99 dB | 16.67 dB | 6.11, 6.20, 6.22 dB | 6.10, 6.20, 6.22 dB | 5.46 mA | 0.85 nV/rtHz | 0.81 nV/rtHz |
| sf | 18.38 dB | 17.34 dB | 6.11, 6.22, 6.26 dB | 6.10, 6.20, 6.24 dB | 2.67 mA | 1.05 nV/rtHz | 1.02 nV/rtHz |
| fs | 18.56 dB | 17.37 dB | 6.16, 6.25, 6.30 dB | 6.13, 6.21, 6.26 dB | 3.24 mA | 1.20 nV/rtHz | 1.19 nV/rtHz |

The 30 mismatch samples at tt gave steps from 5.93 to 6.56 dB, reverse isolation was at least 39.5 dB (ss_hot), and the stretch flatness reached 2.31 dB at ss_hot. The extracted block measures 3,558 um2. The IIP3 row is not measured yet. The supply current at ff_cold is 9.5 % under the schematic's 6.03 mA, and the wire resistance section above covers where that goes at tt and ss_hot.
