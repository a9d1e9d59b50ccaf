# broad-step

```
make          # build tvws-rf-amp from specs/tvws-rf-amp.toml and run its sign-off
make test     # device tables, unit tests, then the table check, model check, bench check, sizing, build, sign-off and guard-ring check of every design
```

broad-step sizes, draws and signs off a four-step RF variable-gain amplifier on SKY130 from one specification file. The amplifier is a complementary transconductor (nfet_01v8 and pfet_01v8), self-biased through a poly feedback resistor, split into eight gate-steered unit slices. Code k connects 2^k units to the input, so each gain step is close to 6 dB.

## Tools

The flow needs these tools on PATH, with sky130A under `$PDK_ROOT`:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, parasitic extraction and every specification row over corners and mismatch |
| ngspice 45 | schematic runs through `signoff sim` |
| Magic 8.3, netgen, KLayout | called by `signoff` for DRC, extraction and LVS |
| Python 3.11 or newer | the `broadstep` package, installed into `.venv` by the Makefile with numpy, scipy, jinja2 and gdstk from PyPI |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), and such a design is not released.

## Specification

Each design is one TOML file in `specs/`. Every quantity is a `{value, unit}` pair, and the reader refuses a file with one error that names the key, its value and the allowed range, before anything is written. It holds these bounds besides the units and the keys:

| key | allowed |
|---|---|
| `supply.vdd` and the `vdd` of every corner | 1.28 to 1.95 V |
| `temp` of every corner | -40 to 100 C |
| `process` of every corner | tt, ss, ff, sf or fs |
| `band.high` | at most 1 GHz, and above `band.low` |
| `load.capacitance`, `gain.feedback` | above 0 |
| `gain.step` | above 0 dB, and inside the step row of the limits |
| `two_tone.first`, `two_tone.second` and both IM3 products | inside the band |

The supply and temperature range is the span of the kit's own corners for its 1.8 V cells (the sky130_fd_sc_hd Liberty files run from 1.28 to 1.95 V and from -40 to 100 C), and no corner of the kit runs them above 1.95 V. The band ceiling is a tenth of the inverter's fT at its trip point at ss_hot, 10.8 GHz in the device tables for the finger ratio of tvws-rf-amp, rounded down. A feedback amplifier with 12 dB of closed-loop gain and a picofarad-class load loses its flatness well before that. `tests/test_spec.py` reads the Liberty file names and the device tables and fails when either bound no longer follows from them.

## Flow

| step | command | output |
|---|---|---|
| device tables | `make tables` | `build/tables/CORNER/` |
| table check | `make table-check DESIGN=NAME` | `build/NAME/table-check/report.md` |
| sizing | `make size DESIGN=NAME` (checks the committed sizing), `make resize DESIGN=NAME` (writes it) | `build/NAME/sizing/`, `designs/NAME/sizing.json` and `sizing.md` |
| model check | `make model-check DESIGN=NAME` | `build/NAME/model-check/report.md` |
| bench check | `make bench-check DESIGN=NAME` | `build/NAME/bench-check/report.md` |
| schematic and testbenches | `broadstep netlist specs/NAME.toml` | `build/NAME/CELL.spice`, `build/NAME/benches/` |
| layout | `broadstep layout specs/NAME.toml` | `build/NAME/gds/CELL.gds` |
| sign-off | `signoff run signoff/NAME.toml` | `build/signoff/NAME/report.json` |
| wire resistance study | `make parasitics DESIGN=NAME CORNER=tt` | `build/NAME/parasitics/CORNER/table.md` |
| table benchmark | `make tables-benchmark CORNER=tt SAMPLES=20` | printed |
| two-tone step study | `make tone-reference DESIGN=NAME`, `make tone-candidates DESIGN=NAME` | `build/NAME/tone-study/table.md` |
| testbench CPU time | `make bench-cost DESIGN=NAME CORNER=tt` | `build/NAME/bench-cost/CORNER/table.md` |
| guard-ring check | `make ring-check DESIGN=NAME` (`broadstep check-ring build/NAME/gds/CELL.gds`) | printed |
| guard-ring draw | `make ring-draw DESIGN=NAME SEED=N COUNT=M` | `build/NAME/ring-draw/seed_N.md` |
| gain step spread | `make mc DESIGN=NAME SAMPLES=300`, with `SCHEMATIC=1` for the schematic | `build/NAME/mc/report.md` |

The device tables hold gm/ID, intrinsic gain, current density, fT and the terminal capacitances of nfet_01v8 and pfet_01v8 at the drawn finger width, over L, VGS, VDS and VSB, at every corner of the specification. `broadstep.lookup` interpolates them, inverts gm/ID and gives switch resistances and trip points. The table check runs a separate ngspice deck at the unit's bias at every corner and fails when the tables are off. The design note "Device tables" in `doc/` gives the grid, the conventions and the figures.

The sizing of each design is committed in `designs/NAME/sizing.json` as whole finger counts, one finger width per device type, and resistor sections and lengths. `broadstep size` writes it, with the sizing report `sizing.md` beside it, from the design equations and a scipy optimiser that holds every row of the specification at every corner. `make size` sizes the design again and fails when the committed files differ, and the schematic and the layout are both drawn from the committed file. The model check compares the design equations with ngspice on the schematic at tt and ss_hot for every code. The design note "Design equations and sizing" in `doc/` gives the model, the margins and the figures.

While sizing, `signoff sim signoff/NAME.toml ac --schematic` runs the ac testbench on the schematic at every corner and on the mismatch samples in a few seconds.

Four testbenches serve the rows, and `signoff run` runs each on the RC netlist at every corner. The ac testbench gives gain, steps, flatness, supply current, input capacitance and the DC level of `in` at every code, and it alone runs on the mismatch samples. The noise testbench gives the input-referred noise at every code, and the iso testbench the reverse isolation at every code. The tone testbench runs a two-tone transient at the top code at two input levels, and its post script (`broadstep tone-figures`) fits the records and prints IIP3 and the slopes. The bench check runs the same decks on stand-ins with known answers (a cubic, a resistor, eight transconductors behind 1 kOhm and a divider). The design note "Testbenches" in `doc/` gives the method, the time step study and the CPU time of each testbench.

The guard-ring check reads the layout with KLayout and fails unless the p+ tap (tap under psdm) forms one closed ring that holds every diffusion, poly and resistor shape of the cell, has a licon and a contact up to met1 within 2 um of every point along it, and reaches the `vss` label through its metal. Extraction cannot see a missing ring, so `make test` runs the check on every design after sign-off. The ring draw cuts, narrows or shifts random pieces of the ring's tap in copies of the layout and prints how many the check catches. It is a score, not a gate, and CI does not run it. The check does not judge the ring's width, which is DRC's part, so narrowed rings survive it.

`signoff run` also plants four faults in copies of the project, each a patch in `tests/faults/` that changes the layout only, and each must turn a passing item into a failing one:

| fault | entries |
|---|---|
| S0's unit nfet at half finger width | lvs, step1_470, step1_698 |
| Rup and Rdn at half length | lvs, gain_max_698 |
| `out` strapped to `vdd` on met1 | lvs, gain_max_470, supply_current_c3 |
| guard ring left out | the guard-ring check |

signoff can't extract a layout whose ports are shorted, so the two spec entries of the output short get no value and stay on the pending list. `tests/test_faults.py` runs the same short on the schematic in their place.

The wire resistance study (`broadstep parasitics specs/NAME.toml --corner tt`, which the make target calls after `signoff extract`) reads the RC netlist that `signoff extract signoff/NAME.toml` writes to `build/extracted/CELL.spice` (or the one given with `--netlist`). It runs the ac and noise testbenches at one corner on the schematic, on the RC netlist, on a copy with every wire resistor shorted and on one copy per net with that net's wires shorted. Each testbench is a separate ngspice run in its own folder, and the figures of the two are read together, so a figure that both print, or that neither prints, fails the study. The table gives the code 3 noise, gain and supply current of each netlist, and the share of the RC netlist's loss that each net accounts for. A run of the extracted netlist takes one to a few minutes of one core, so `--jobs` (the number of cores by default) sets how many run at once, and `--nets in,vdd` limits the study to a few nets.

## Folders

| folder | contents |
|---|---|
| `broadstep/` | the Python package: specification reader, PDK tables, sizing, netlist rendering and the gdstk layout generator |
| `broadstep/templates/` | Jinja2 templates of the schematic and the testbenches |
| `specs/` | one specification file per design |
| `designs/NAME/` | committed sizing of each design, with a note on how it was derived |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project wrote, `tests/fixtures/` files from elsewhere |
| `doc/` | design notes and the design review table |
