# tvws-rf-amp sizing

`sizing.json` is set by schematic and extracted runs for now. The optimiser will replace it.

We started from the hand-budget point of the architecture that met the rows at ss_hot and ff_cold: units of 12 um nfet and 24 um pfet, a switch to `in` of 24 um nfet and 8 um pfet per unit, and Rup = Rdn = 1.2 kOhm. Rounded to whole fingers of 2 um (nfet) and 4 um (pfet), with one-finger switches to `vb`, that point missed step 3 at 470 MHz on the schematic at ss_hot (7.08 dB, `signoff sim signoff/tvws-rf-amp.toml ac --schematic` at commit b01b290). With two-finger switches to `vb` it also missed the noise rows (2.09 nV/rtHz at ss_hot, the same run on an uncommitted copy of sizing.json). The first extraction then showed two more misses (doc/design_review.rst, row E1). We changed five things, each checked with `signoff sim signoff/tvws-rf-amp.toml ac --schematic` and then with `signoff run`.

- The nfet finger width went from 2 um to 4 um. The unit nfet stays at 12 um (3 fingers), so it now sits in the 3 to 5 um model bin, like the pfet. This gave about 1 dB more gain at ss_hot and a smaller step spread under mismatch.
- The switch to `in` went from 24 um to 48 um of nfet (12 fingers). Its thermal noise was the largest term at ss_hot.
- The switch to `vb` went to 16 um nfet and 32 um pfet (4 and 8 fingers). A weak switch lets `out`, and `in` through the strap capacitance of the off switch, reach the gates of the disabled units. That lifts the gain at the low codes and squeezed step 1 to 4.5 dB at ss_hot after extraction.
- The `vb` decoupling capacitor went from 16 fingers of 4 um by 4 um to 64 fingers of 4 um by 2 um (about 4 pF). The shorter gate keeps the channel resistance of the capacitor low at 698 MHz.
- Rup and Rdn went from 1.2 kOhm to 2.4 kOhm (one res_high_po section a side). At 698 MHz the code 3 gain is set by gm over the total capacitance on `out`, and a smaller load conductance lifts it there. With 1.2 kOhm, gain_max_698 at ss_hot was 11.8 dB after extraction (`signoff run` in a clean clone at commit 1d8de6b). The stretch flatness row pays for this.

Rf is one res_xhigh_po section, 0.69 um wide and 3.17 um long (10.0 kOhm from the kit's model equations at 25 C). Rup and Rdn are each one res_high_po section 0.69 um wide and 3.975 um long (2.4 kOhm). The replica has one nfet and two pfet fingers, the same n:p ratio as a unit.

## Schematic figures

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

## Extracted figures

Code 3 gain, steps and supply current on the extracted netlist (R and C), from `signoff run signoff/tvws-rf-amp.toml` through `.ci/run` in a clean clone at commit 555e357. Each run writes the full table to `build/signoff/tvws-rf-amp/spec/table.md`.

| corner | gain 470 MHz | gain 698 MHz | steps 1, 2, 3 at 470 MHz | steps 1, 2, 3 at 698 MHz | current | noise 470 MHz |
|---|---|---|---|---|---|---|
| tt | 18.37 dB | 17.21 dB | 6.15, 6.22, 6.18 dB | 6.14, 6.19, 6.12 dB | 2.90 mA | 1.25 nV/rtHz |
| ss_hot | 16.24 dB | 13.90 dB | 6.23, 6.21, 6.19 dB | 6.17, 6.13, 6.07 dB | 1.63 mA | 1.90 nV/rtHz |
| ff_cold | 16.86 dB | 16.46 dB | 6.11, 6.18, 6.15 dB | 6.11, 6.17, 6.11 dB | 5.29 mA | 1.02 nV/rtHz |
| sf | 18.18 dB | 17.04 dB | 6.12, 6.19, 6.16 dB | 6.10, 6.16, 6.09 dB | 2.62 mA | 1.23 nV/rtHz |
| fs | 18.37 dB | 17.09 dB | 6.18, 6.23, 6.18 dB | 6.15, 6.18, 6.11 dB | 3.18 mA | 1.36 nV/rtHz |

The 30 mismatch samples at tt gave steps from 5.93 to 6.45 dB, reverse isolation was at least 40.6 dB, and the stretch flatness reached 2.34 dB at ss_hot. The noise at ss_hot rose from 1.65 nV/rtHz on the schematic to 1.93 nV/rtHz at 698 MHz after extraction, so that row keeps only 3.5 % of margin. The supply current came out about 12 % below the schematic at ff_cold. Neither difference has been traced to its wires yet.
