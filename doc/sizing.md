# Design equations and sizing

`broadstep size SPEC` sizes the unit slice, the gate switches, the replica and the load of the amplifier against every row of the specification at every corner, and writes `designs/NAME/sizing.json` and the sizing report `designs/NAME/sizing.md`. Both files are generated, and `make size` fails when the committed copies differ from what the optimiser writes, so the block that is drawn and signed off is always the optimiser's.

## Model

`broadstep.model` writes the block at one code and one corner as a small-signal network and solves it with numpy. Every figure comes from the device tables of that corner (see the note on the device tables).

- The DC point comes first. vb is the trip point of the replica. The level of `out` (and of `in`, because Rf carries no current) is where the enabled units, the disabled units with their gates at vb and the load Rup and Rdn draw no net current. The supply current is the pfet current of the eight units and the replica plus the current of Rup.
- Each unit is a transconductance gm with gds, Cgs, Cgd and the drain capacitance, read at its own bias. A disabled unit keeps its bias, its gds and its capacitance.
- Each gate switch is a transmission gate. An on switch is its channel conductance at VDS = 0 with half its gate capacitance and its junction at each end. An off switch is the drain capacitance of its devices at each end.
- The replica is a conductance gm + gds on vb, with the decoupling capacitor beside it.
- Rf, Rup and Rdn are the corner's resistances from the tables, with their capacitance to the substrate split between their ends. The load on `out` is the specification's.
- Noise sources are the channel noise of all sixteen unit devices and of the replica (from the noise table of each corner), 4kT times the conductance of every switch, and 4kT/R of every resistor. The noise at `out` with `in` held at AC ground is divided by the square of the gain.

The solve gives the gain and the input admittance for 1 V on `in` (Cin is its imaginary part over omega, so the Miller term is in it), the noise, the reverse isolation with `out` driven through 50 Ohm and `in` terminated in 50 Ohm, and the bandwidth where the gain falls 3 dB below its value at 1 MHz. The gain steps are the differences of neighbouring codes. The gain at seven points across the band gives the flatness.

The sizing report also gives the figures of the two layout faults of the specification: step 1 with S0's input nfet at half width, and the code 3 gain with Rup and Rdn at half length.

### Wiring allowance

The schematic holds no wiring, so the optimiser sizes with an allowance for the drawn block (`model.LAYOUT`). It was read from the extracted netlist of the layout at commit 710952b and fitted to that run's extracted figures.

| node | allowance | source |
|---|---|---|
| out | 100 fF | fitted (Magic's capacitors on `out` add up to 53 fF) |
| in | 60 fF | Magic's capacitors on `in` |
| each unit gate | 22 fF, 85 Ohm in series | capacitors from the extraction, resistance fitted to the tt noise |
| each unit device | 18 Ohm in its source | fitted to the code 3 gain |
| in to each unit gate | 1.3 fF | strap coupling across the switch (design review, row E1) |
| dummy fingers | 8 nfet on `out`, 4 nfet and 2 pfet on each gate | counted in the extracted netlist |

With this allowance the model (`model.corner_figures` with `model.LAYOUT` at commit da35d1b, on the sizing of commit 710952b) gave the code 3 gain of that sizing's extracted netlist within 0.15 dB at every corner (for example 14.17 dB against 14.06 dB at ss_hot and 698 MHz) and its noise within 3.5 % (1.807 against 1.761 nV/rtHz at ss_hot and 470 MHz). The figures of the extracted netlist are those of `signoff run` at commit 710952b. The allowance is held for a new sizing, so a sizing far from that one is only as good as the wiring it draws.

### Mismatch

The gain steps under mismatch move mostly with the offset of vb from the trip point of the disabled units. An offset shifts the DC level of `out` by several times its size at the low codes, and the gain of the code with one or two units on follows the bias. The model takes the Monte Carlo rows at tt with vb moved 15 mV either way for a replica of three 4 um fingers, scaled by one over the root of the replica's width. With that offset the model (`optimise.evaluate` at commit da35d1b) reached the widest steps of the 30-sample Monte Carlo of two sizings: 5.90 to 6.66 dB against 5.88 to 6.72 dB for the sizing of commit dfcd62c, and 5.11 to 7.17 dB against 5.23 to 7.40 dB for a trial sizing with units of 8 nfet and 4 pfet fingers and a 0.4 kOhm load. Both Monte Carlo runs were `signoff sim signoff/tvws-rf-amp.toml ac --schematic`. The trial sizing failed the Monte Carlo step rows, which is why the offset is in the optimiser (design review, row S1).

## Optimiser

The variables are the finger counts of the unit nfet and pfet and of the four switch devices, and the resistance of Rup and Rdn, which are equal so that `out` sits near the trip point and both share one resistor array. The replica takes the nearest drawable n:p ratio to the units' with at most six fingers, Rf is drawn for the specification's value at tt, and the decoupling capacitor and the control inverters are fixed.

Every binding row at every corner, and the Monte Carlo step rows at both vb offsets, is a margin over its target:

| limit | target margin at the worst corner |
|---|---|
| gain_max | 1 dB |
| step | 0.5 dB |
| noise | 10 % |
| supply_current | 10 % |
| isolation | 1 dB |

The search works on the drawn grid. Finger counts are whole, and the load takes values 0.5 % apart from 0.5 to 9.9 kOhm a side at tt, each drawn as resistor sections with their length on the 5 nm grid. 9.9 kOhm is about one section of the longest body, 20 um. Every candidate is therefore a drawable sizing, and every row is evaluated at the point that will be drawn.

A candidate is ranked by its margins over target, each capped at 1 and taken smallest first, and then by its largest flatness at any code and corner. Once every target holds, the stretch row takes what is left. Margins closer than 1e-6 of a target and flatness closer than 1e-4 dB count as equal, and on a tie the candidate met first in the search's fixed order stays. The DC level of `out` and the replica's trip point are solved to 1e-12 V, so the model moves smoothly with its inputs. The last bits of the model, which move with the host's BLAS kernels, then lie far below these tolerances. In the review of this change, OpenBLAS's Prescott kernels moved the scores by at most 2.5e-14 of a target and tables perturbed by 1e-12 by at most 3.9e-11, while the closest comparison of a search sat 5.1e-7 of a target and 1.5e-6 dB from a tolerance (design review, row P3).

A pattern search starts from a fixed point (unit fingers 3 and 6, switches to `in` 12 and 2, switches to `vb` 4 and 8, 2.4 kOhm). Each poll moves every finger count up and down by its step, and solves the load of each move again with a pattern search on the load grid (steps of 16, 4 and 1 grid points) from the current load. The best move is taken when it beats the current point. Steps start at an eighth of each count's range and halve when no move helps. Once no move of one finger helps, every pair of one-finger moves is polled. The search ends when none helps, or after 400 polls. The candidates of a poll are scored on `--jobs` processes (every core by default), and the result does not depend on their number.

The sizing report says how many polls the search took, whether it stopped at its limit, and which variables it left at an end of their range. Both committed sizings end with switch_in_n at 32 fingers, and mixer-first-buffer's load at 500 Ohm a side. A search with those bounds widened found flatter points for both designs (design review, row P1), but flatness is a stretch row, and a wider switch adds to Cin and to the area. We kept the bounds and have not weighed that trade. A specification that no sizing meets ends with an error that names the row, the corner and the best figure reached, and nothing is written. There is no random start. `make -j2 resize-tvws-rf-amp resize-mixer-first-buffer`, run on the work tree that became commit 5afc45b, took 95 s of wall time and 9.7 minutes of CPU on 8 cores, about 4.8 minutes of CPU a design.

### Why not SLSQP

Up to commit bfc24a1 the optimiser was SLSQP on relaxed finger counts, rounded afterwards. Its path followed finite-difference gradients of a max-min objective, so the last bits of the model moved it. On device tables scaled by a seeded relative error of 1e-12 (`tests/perturb_tables.py`, seeds 1 to 3), its relaxed widest-margin point of mixer-first-buffer moved by up to half a finger (switch_vb_p 3.06 against 2.58), and the old optimiser wrote two different sizings of mixer-first-buffer from the tables and the three perturbed sets, neither of them the committed one. tvws-rf-amp held. The pattern search wrote the same `sizing.json` and `sizing.md` for both designs from the tables, from the same four perturbed sets (seeds 1 to 3 and the seed of `make size-perturbed`), and with OpenBLAS held to its Prescott kernels (`OPENBLAS_CORETYPE=Prescott`). These were one-process runs of `optimise.size` and `optimise.write` on the work tree of this change.

The pattern search also found flatter sizings than SLSQP did. With the same model (`optimise.evaluate` at commit 5afc45b on the committed sizing files of commits bfc24a1 and 5afc45b) the SLSQP sizings reached 1.80 dB (tvws-rf-amp) and 1.42 dB (mixer-first-buffer) of flatness at ss_hot, against 1.27 and 1.34 dB now, with every target held.

## Model check

`make model-check` (in `make test`) runs the schematic with real switches in ngspice at tt and ss_hot, with the code stepped inside one deck per corner, and compares the model at every code.

| figure | ngspice analysis | limit |
|---|---|---|
| gain at 470 and 698 MHz | .ac | 1 dB |
| gain steps | from the .ac gains | 1 dB |
| input-referred noise | .noise | 20 % |
| Cin | Im(Yin)/omega from .ac | 20 % |
| supply current | .op | 20 % |
| reverse isolation | .ac on a second copy driven from `out` | 2 dB |
| bandwidth | .ac sweep, 50 points a decade | 20 % |

For the committed sizing every one of the 92 figures passes (`broadstep model-check specs/tvws-rf-amp.toml` at commit 5afc45b). The furthest were the noise at code 0 (6.3 % high at tt and 698 MHz, where the noise table, read at 470 MHz only, is least exact), Cin (2.7 %), the bandwidth (1.4 %), the isolation (0.10 dB), the gain (0.04 dB) and the steps (0.02 dB). Three planted bugs in tests/faults/ must fail it: the disabled units' noise left out, the step sign swapped (caught on every step), and the units' Cgd left out. The first is caught on the code 0 noise at 698 MHz only. At 470 MHz the dropped term stays inside the check's 20 %, and `tests/test_model.py` lists that as a miss. The Cgd bug is caught on the reverse isolation, the bandwidth and the code 0 gain, not on Cin. The committed sizing's Miller term is about 10 % of its code 3 Cin at tt, inside the 20 % limit.
