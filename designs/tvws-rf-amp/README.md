# tvws-rf-amp sizing

`sizing.json` is written by hand for now. The optimiser will replace it.

We started from the hand-budget point of the architecture that met the rows at ss_hot and ff_cold: units of 12 um nfet and 24 um pfet, a switch to `in` of 24 um nfet and 8 um pfet per unit, and Rup = Rdn = 1.2 kOhm. Rounded to whole fingers of 2 um (nfet) and 4 um (pfet), with one-finger switches to `vb`, that point missed two rows on the schematic at ss_hot: step 3 at 470 MHz (7.08 dB) and the noise rows (2.09 nV/rtHz). We then changed three things, each checked with `signoff sim signoff/tvws-rf-amp.toml ac --schematic`.

- The nfet finger width went from 2 um to 4 um. The unit nfet stays at 12 um (3 fingers), so it now sits in the 3 to 5 um model bin, like the pfet. This gave about 1 dB more gain at ss_hot and a smaller step spread under mismatch.
- The switch to `in` went from 24 um to 48 um of nfet (12 fingers). Its thermal noise was the largest term at ss_hot.
- The switch to `vb` went to 8 um nfet and 16 um pfet. A weaker switch lets `out` couple through Cgd into the gates of the disabled units, which lowers the gain at the low codes and widened step 3 at ss_hot.

Rf is one res_xhigh_po section, 0.69 um wide and 3.17 um long (10.0 kOhm from the kit's model equations at 25 C). Rup and Rdn are each two res_high_po sections of 2.4 kOhm in parallel, 0.69 um wide and 3.975 um long. The replica has one nfet and two pfet fingers, the same n:p ratio as a unit. The `vb` decoupling capacitor is 16 nfet fingers of 4 um by 4 um, about 2 pF.

## Schematic figures

Worst case over the five corners and the 30 mismatch samples, from `signoff sim signoff/tvws-rf-amp.toml ac --schematic` at commit 28e9263.

| row | worst | corner | limit |
|---|---|---|---|
| gain_max_470 | 15.55 dB | ss_hot | at least 12 dB |
| gain_max_698 | 14.28 dB | ss_hot | at least 12 dB |
| steps, corners | 6.12 to 6.47 dB | ss_hot | 5 to 7 dB |
| steps, mismatch | 5.90 to 6.68 dB | tt | 5 to 7 dB |
| noise_470, noise_698 | 1.66 nV/rtHz | ss_hot | at most 2 nV/rtHz |
| isolation | 41.1 dB | ss_hot, code 3, 698 MHz | at least 30 dB |
| supply current | 6.52 mA | ff_cold | at most 8 mA |
| flatness (stretch) | 1.29 dB | ss_hot | at most 1 dB |

The extracted figures are in the sign-off report (`build/signoff/tvws-rf-amp/report.json`).
