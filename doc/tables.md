# Device tables

The optimiser sizes the amplifier from tables of nfet_01v8 and pfet_01v8 at the finger width that the layout draws (4 um for both types, inside the 3 to 5 um model bin). `make tables` builds them for every corner of the specification, each at its own process, temperature and supply, with the corner's resistor and capacitor spread loaded as signoff loads it.

| corner | process | temperature | supply |
|---|---|---|---|
| tt | tt | 25 C | 1.80 V |
| ss_hot | ss | 100 C | 1.60 V |
| ff_cold | ff | -40 C | 1.95 V |
| sf | sf | 25 C | 1.80 V |
| fs | fs | 25 C | 1.80 V |

## Sweep

Each corner is one batch ngspice deck (`broadstep/templates/tables.sp.j2`) that loads the models once. It holds one finger of each type at L = 0.15, 0.18, 0.25, 0.5 and 1 um, all driven from the same sources. The pfet terminals mirror the nfet ones, so one sweep gives both in magnitudes. The deck runs a nested DC sweep of VGS (25 mV steps) and VDS (50 mV steps) from 0 to the corner's supply, once for each VSB from 0 to the supply in steps of at most 0.1 V. VSB is swept because the gate switches pass the trip point with their body at the rail. After the sweeps the same deck measures the channel noise and the poly resistors (below), so the models are still loaded once a corner. The five decks run in parallel, one thread each, in `build/tables/CORNER/run/`. `make tables` took 73 s and 86 s in two runs here (about 5 min of CPU), against about 15 s for the sweeps alone, and most of the difference is the xhigh_po sections (see the limits).

The tables are NumPy files under `build/tables/CORNER/nfet/` and `pfet/`, indexed by (L, VGS, VDS, VSB), with `header.json` beside them. The header records the corner, process, temperature, supply, resistor and capacitor spread, the model files, the finger width, the axes and the series resistance that was found.

| quantity | unit | meaning |
|---|---|---|
| id_w | A/um | drain current |
| gm_w, gds_w, gmb_w | S/um | transconductance, output conductance and body transconductance at the terminals |
| gm_id | 1/V | gm/ID |
| gm_gds | V/V | intrinsic gain |
| ft | Hz | gm / (2 pi Cgg) |
| cgg_w, cgs_w, cgd_w, cdd_w | F/um | terminal capacitances with textbook signs |
| cbd_w | F/um | drain junction capacitance, the model's capbd |
| vth | V | the model's threshold |

Every quantity is per um of drawn width. gm_id and gm_gds start at the first VDS above 0, where the drain current is not zero.

## Terminal figures

Two things that ngspice reports are not what a circuit sees, and the tables correct both.

- The kit's subcircuits give each finger a source and a drain resistance outside the BSIM4 core (rsh times nrs = 0.14/w). That is 16.3 Ohm for a 4 um nfet finger and 55.3 Ohm for a pfet finger. ngspice's `gm`, `gds` and `gmbs` belong to the core, so they are 2 % high for the unit nfet at tt. The build measures the resistance from the drop between the applied bias and the core's own VGS and VDS, and divides the three conductances by 1 + (gm + gmb) Rs + gds (Rs + Rd).
- ngspice gives the core's charge derivatives dQi/dVj (so its `cgs` is negative) and the overlap and junction capacitances apart. The tables add them into terminal totals and drive each terminal in turn through the series resistance. Without the series term the pfet Cgd at tt is 14 % low, because that Cgd is a small difference of two larger terms. At ff_cold it is negative.

## Channel noise

`noise_w.npy` holds the drain current noise density of each type in A^2/Hz per um of width, indexed by (L, VGS) with VDS = VGS and VSB = 0. Its VGS axis (`noise_vgs` in the header) is the table's VGS axis from its first point above 0 V to the supply, and it is measured at the low band edge of the specification (`noise_frequency`, 470 MHz).

The swept fingers are used for it. Each drain is held by the VDS source through a 1 H inductor and returns its AC current to ground through 1 F and a 1 Ohm resistor with `noisy=0`. The gate sits on the VGS source, so gate and drain are at AC ground and the output noise of the 1 Ohm node in V^2/Hz is the drain current noise in A^2/Hz. The inductor is a short at DC, so the sweeps are not disturbed. The deck runs one `noise` analysis per finger and VGS point (720 at tt) and prints each figure as a `name = value` line.

The figure is the short-circuit noise at the terminals, so it includes the thermal noise of the series resistances and the flicker noise at 470 MHz, which is 4 % of the total for the 1 um nfet. Below threshold the channel term vanishes and what is left is the thermal noise of the series and body resistances through the junction capacitance, which is negligible in the amplifier. The build reads the drain admittance, |gds + j 2 pi f Cdd|, from the tables along VDS = VGS and refuses the corner if it times 1 Ohm exceeds 1 %. The header records the largest value of each type (`noise_load_share`). It was 4.0e-4 at most (ff_cold nfet), so the load takes all of the noise current.

Before commit de9a32b the ff_cold deck printed five to seven of its 780 noise figures without their exponent (6.93 for 6.93e-24), at other points in each of three runs of the same deck. ngspice was writing BSIM4's parameter warnings at those moments, and the line it was printing lost its end. Every own ngspice run of the flow now sets `ng_nomodcheck`, as signoff does, and three more runs of that deck gave no broken figure. The build also refuses a figure above 1e-18 A^2/Hz of one finger, about 6,700 times the largest figure of the tables (1.50e-22 A^2/Hz, the ff_cold nfet, from `make tables` at commit de9a32b). The CI runs of commits d9c7a8e and 94ca4dc each built tables with broken figures, and the second one failed its sizing on them.

## Poly resistors

The header holds, for res_high_po and res_xhigh_po at every width that Magic names (0.35, 0.69, 1.41, 2.85 and 5.73 um), the resistance and the capacitance to sub of one section as a line in the netlist's `l`.

```json
"resistors": {"high_po": {"0.69": {"ohms": [525.58, 470.50], "farads": [1.519e-16, 7.303e-17]}, ...}}
```

Each pair is an intercept and a slope per um, from one section at l = 2 and 10 um. The resistance is 0.1 V over the DC current of an operating point with sub at 0 V. The capacitance comes from a 1 MHz AC run that drives both ends from one source, so only the capacitance to sub carries current. The kit's equations are linear in length at low bias, and at 0.1 V the xhigh_po voltage coefficient moves a section by 1.7e-4 at most against 1 mV. `CornerTables.resistor(kind, width)` returns the section with `ohms(length)` and `farads(length)`, and refuses an unknown kind or width, a missing or garbled entry and a length that is not positive.

## Lookup

`broadstep.lookup` loads one corner and interpolates any quantity linearly at (L, VGS, VDS, VSB). A point outside the table, a missing corner or quantity file, a garbled file, an array of the wrong shape and a non-finite value each raise `TableError`. Nothing is extrapolated. It also gives:

- the VGS that gives a gm/ID, on the branch from the gm/ID peak towards strong inversion,
- the on-resistance of an nfet, a pfet and a transmission gate passing a node voltage at VDS = 0, with the gates and bodies at the rails,
- the trip point of an inverter of given widths,
- the drain current noise at (L, VGS) and one section of a poly resistor, as described above.

## Table check

`make table-check` (`broadstep table-check specs/NAME.toml`) compares the tables with a separate ngspice run at every corner (`broadstep/templates/table_check.sp.j2`). The run biases the unit's devices at the trip point that the tables predict, drives each terminal in turn with an AC source at 1 MHz and reads gm, gds and the capacitances from the terminal currents. The pfet sits with its source and body at vdd, as drawn, not mirrored as in the sweep. The same deck runs an .op of the drawn switch to `in` (12 nfet and 2 pfet fingers) with 1 mV across it at the trip point, and of the unit inverter with its input tied to its output.

| figure | limit |
|---|---|
| gm | 2 % |
| gds, Cgg, Cgs, Cgd, Cdd | 5 % |
| switch to `in` | 5 % |
| trip point | 10 mV |

At ec79199 every one of the 70 figures passed. The furthest from its table was the pfet Cdd at ff_cold (1.9 %, 38 % of its limit), then the switch at ss_hot (561 Ohm against 571 Ohm by .op, 1.7 %), where linear interpolation meets the switch's small overdrive. gm was within 0.12 % everywhere.

Two deliberate bugs, each patched into a copy of the package by the tests (`tests/cases/tables/`), must fail the check at tt. One takes the core's gm as the terminal gm and fails on the nfet gm. The other keeps ngspice's sign of dQg/dVd and fails on Cgd of both types.

## Hand calculations

The tests compare the tt and ss_hot tables at L = 1 um and VDS = 0.9 V with two hand figures. The figures below are from the tables built at ec79199. The long device keeps velocity saturation small. At 0.15 um the square law gives up to 50 % more gm than the table.

| corner | device | gm at Vth + 0.3 V, table and 2 ID / (VGS - Vth) | gm/ID at VGS = 0.3 V, table and q / (n k T) with n = 1 + gmb/gm |
|---|---|---|---|
| tt | nfet | 72.9 and 80.2 uS/um | 27.4 and 30.5 1/V |
| tt | pfet | 21.6 and 24.1 uS/um | 30.9 and 29.4 1/V |
| ss_hot | nfet | 51.8 and 54.1 uS/um | 21.5 and 24.4 1/V |
| ss_hot | pfet | 17.1 and 19.7 uS/um | 24.6 and 23.5 1/V |

The test limits are 30 % and 20 %. The series resistance in each header is also held against rsh times nrs from the subcircuit parameters.

The noise and resistor tables are held against hand figures in the same tests. The figures below come from `make tables` and `pytest tests/test_tables.py` at commit e31e695, which added these tables.

| corner | device | VGS = VDS | noise | gm | gamma = noise / (4 k T gm) |
|---|---|---|---|---|---|
| tt | nfet | 0.896 V | 2.63e-24 A^2/Hz/um | 72.9 uS/um | 2.19 |
| tt | pfet | 1.317 V | 3.86e-25 A^2/Hz/um | 21.8 uS/um | 1.07 |
| ss_hot | nfet | 0.846 V | 2.43e-24 A^2/Hz/um | 51.6 uS/um | 2.28 |
| ss_hot | pfet | 1.214 V | 3.91e-25 A^2/Hz/um | 17.3 uS/um | 1.10 |

These are at L = 1 um and VGS = Vth + 0.3 V. The pfet is within the test band of 0.5 to 1.5. The nfet is not, because the kit's holistic channel noise model (tnoimod = 1) gives about twice the long-channel figure, and ngspice's own breakdown puts 96 % of the total in that term. Its test band is 1.5 to 3.

- The section resistance at tt is held within 0.5 % against `Resistor.section_ohms()`, the kit's equations at nominal. For 0.69 um and l = 1 to 20 um, high_po is 0.15 to 0.24 % low because its body's tnom is 30 C, and xhigh_po is within 0.03 %.
- The capacitance of 0.69 um sections is held within 10 % against 0.106 fF/um^2 (the kit's poly to substrate capacitance, which has no perimeter term) times the effective width and l + 2.08 um, scaled by the corner's cap spread. It is exact at tt and for xhigh_po at ss_hot. high_po at ss_hot is 1.6 % high, because the ss poly CD widens its body by 11 nm.
- The xhigh_po body at ss_hot is 2681 Ohm/um, which is the low corner's 1700 Ohm/sq over the 0.634 um effective width with no temperature coefficient. The kit's coefficients (tc1 = -2.32e-3 and tc2 = 2.7e-6 about 25 C) give 2256 Ohm/um, so the table is 18.9 % high (see the limits).

## The unit at its bias

From the table check at ec79199. The unit draws 3 nfet and 6 pfet fingers. The switch to `in` is the transmission gate at the trip point.

| corner | device | VGS = VDS | ID/W | gm/ID | gm/gds | fT | Cgg/W | switch to in |
|---|---|---|---|---|---|---|---|---|
| tt | nfet | 0.844 V | 27.7 uA/um | 9.75 1/V | 18.6 | 34.5 GHz | 1.241 fF/um | 102 Ohm |
| tt | pfet | 0.956 V | 13.9 uA/um | 6.45 1/V | 8.3 | 13.0 GHz | 1.088 fF/um | |
| ss_hot | nfet | 0.792 V | 13.3 uA/um | 11.40 1/V | 26.4 | 20.1 GHz | 1.194 fF/um | 561 Ohm |
| ss_hot | pfet | 0.808 V | 6.6 uA/um | 7.76 1/V | 11.3 | 8.0 GHz | 1.025 fF/um | |

The unit gm from these figures is 3.24 mS (nfet) and 2.14 mS (pfet) at tt, against 3.32 and 2.19 mS from the schematic's operating point. The switch at ss_hot is above the 0.5 kOhm that the architecture sets for it. The noise rows still pass on the extracted netlist, and the optimiser will size the switch against them.

## Benchmark

`make tables-benchmark` builds the tt tables in one run and then runs 20 points spread over the grid, each in its own ngspice run with its own model load. At ec79199 on this machine the batch run took 0.22 ms of CPU a bias point (51,319 points of ten devices), and a run of one point took 288 ms, a ratio of about 1,300. It is not a timed test and does not run in CI. It runs the DC sweeps alone, without the noise and resistor runs.

## Limits of the tables

- Interpolation is linear in every axis. Between L = 0.25, 0.5 and 1 um the steps are coarse, so the optimiser should stay on the swept lengths.
- The capacitances are quasi-static. The check holds them at 1 MHz only.
- The check covers one bias point per device and corner. Other points rest on the same conversion and on the hand figures above.
- The noise table holds VDS = VGS and VSB = 0 only. A device at another drain voltage is read at its VGS.
- ngspice 45 drops a resistor model's tc1 and tc2 when the resistance depends on a node voltage, as the xhigh_po body's does. The xhigh_po body therefore has no temperature coefficient in these tables or in any other ngspice run of the flow, and is 18.9 % above the kit's figure at ss_hot and 14.0 % below it at ff_cold. The heads and res_high_po keep theirs. The test that holds the kit's figure is marked as an expected failure and will fail once ngspice applies the coefficients.
- Every xhigh_po section is a behavioural resistor that ngspice evaluates at every point of the DC sweeps, at about three times the cost of a transistor. Each section is therefore placed once, for both its DC and its AC run.
