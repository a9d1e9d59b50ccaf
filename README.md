# broad-step

```
make          # build tvws-rf-amp from specs/tvws-rf-amp.toml and run its sign-off
make test     # device tables and unit tests, then the sizing, table check, model check, bench check, build, sign-off and guard-ring check of every design
```

broad-step sizes, draws and signs off a four-step RF variable-gain amplifier on SKY130 from one specification file. The amplifier is a complementary transconductor (nfet_01v8 and pfet_01v8), self-biased through a poly feedback resistor, split into eight gate-steered unit slices. Code k connects 2^k units to the input, so each gain step is close to 6 dB.

Two designs come out of the same code with no hand edits. They differ only in their specification files:

| design | load | maximum gain | sizing note |
|---|---|---|---|
| tvws-rf-amp | 0.5 pF | at least 12 dB | `designs/tvws-rf-amp/README.md` |
| mixer-first-buffer | 1 pF | at least 6 dB | `designs/mixer-first-buffer/README.md` |

`make DESIGN=NAME` builds and signs off one design, and `make test` does every design in `DESIGNS`, the designs side by side. The unit tests run on every core (pytest-xdist, `JOBS=N` to hold them to fewer).

## Tools

The flow needs these tools on PATH, with sky130A under `$PDK_ROOT`:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, parasitic extraction and every specification row over corners and mismatch |
| ngspice 45 | schematic runs through `signoff sim` |
| Magic 8.3, netgen, KLayout | called by `signoff` for DRC, extraction and LVS, Magic also by `broadstep lef` and KLayout's Python module by the guard-ring check and the datasheet |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Python 3.11 or newer | the `broadstep` package, installed into `.venv` by the Makefile with numpy, scipy, jinja2, gdstk, klayout, matplotlib, pytest and pytest-xdist from PyPI, every package at the exact version that `requirements.txt` pins |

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

The supply and temperature range is the span of the kit's own corners for its 1.8 V cells (the sky130_fd_sc_hd Liberty files run from 1.28 to 1.95 V and from -40 to 100 C), and no corner of the kit runs them above 1.95 V. These are the bounds that the reader accepts for a corner, not an operating range. A design meets its rows at the corners of its specification file only. The band ceiling is a tenth of the inverter's fT at its trip point at ss_hot, 12.4 GHz in the device tables for the finger ratio of tvws-rf-amp (3 nfet to 6 pfet fingers, as `tests/test_spec.py` computes it at commit 5afc45b), rounded down to a whole GHz. A feedback amplifier with 12 dB of closed-loop gain and a picofarad-class load loses its flatness well before that. `tests/test_spec.py` reads the Liberty file names and the device tables and fails when either bound no longer follows from them.

## Flow

| step | command | output |
|---|---|---|
| device tables | `make tables` | `build/tables/CORNER/` |
| table check | `make table-check DESIGN=NAME` | `build/NAME/table-check/report.md` |
| sizing | `make size DESIGN=NAME` (checks the committed sizing), `make resize DESIGN=NAME` (writes it) | `build/NAME/sizing/`, `designs/NAME/sizing.json` and `sizing.md` |
| sizing on perturbed tables | `make size-perturbed DESIGN=NAME` | `build/tables-perturbed/`, `build/NAME/sizing-perturbed/` |
| model check | `make model-check DESIGN=NAME` | `build/NAME/model-check/report.md` |
| bench check | `make bench-check DESIGN=NAME` | `build/NAME/bench-check/report.md` |
| schematic and testbenches | `broadstep netlist specs/NAME.toml` | `build/NAME/CELL.spice`, `build/NAME/benches/` |
| layout | `broadstep layout specs/NAME.toml` | `build/NAME/gds/CELL.gds` |
| LEF abstract | `make lef DESIGN=NAME` (`broadstep lef specs/NAME.toml`), `make lef-view DESIGN=NAME` (copies it for committing) | `build/NAME/lef/CELL.lef`, `views/NAME/CELL.lef` |
| sign-off | `signoff run signoff/NAME.toml` | `build/signoff/NAME/report.json` |
| wire resistance study | `make parasitics DESIGN=NAME CORNER=tt` | `build/NAME/parasitics/CORNER/table.md` |
| table benchmark | `make tables-benchmark CORNER=tt SAMPLES=20` | printed |
| two-tone step study | `make tone-reference DESIGN=NAME`, `make tone-candidates DESIGN=NAME` | `build/NAME/tone-study/table.md` |
| testbench CPU time | `make bench-cost DESIGN=NAME CORNER=tt` | `build/NAME/bench-cost/CORNER/table.md` |
| guard-ring check | `make ring-check DESIGN=NAME` (`broadstep check-ring build/NAME/gds/CELL.gds`) | printed |
| guard-ring draw | `make ring-draw DESIGN=NAME SEED=N COUNT=M` | `build/NAME/ring-draw/seed_N.md` |
| xschem symbol | `make symbol DESIGN=NAME` (fails when `views/NAME/CELL.sym` differs), `make symbol-view DESIGN=NAME` (writes it) | `build/NAME/symbol/CELL.sym` |
| gain step spread | `make mc DESIGN=NAME SAMPLES=300`, with `SCHEMATIC=1` for the schematic | `build/NAME/mc/report.md` |
| Verilog-A model and its check | `make veriloga DESIGN=NAME`, `make veriloga-view DESIGN=NAME` (writes `views/NAME/CELL.va`), `make va-check DESIGN=NAME` (checks the built and the committed model), each with `RUN=FOLDER` to read another run than `build/signoff/NAME` | `build/NAME/veriloga/CELL.va`, `CELL.osdi` and `check.md` |
| sweep and datasheet | `make datasheet DESIGN=NAME` after `make` (`signoff extract`, `broadstep sweep specs/NAME.toml`, `broadstep datasheet specs/NAME.toml`), with `RUN=FOLDER` to read another run than `build/signoff/NAME` | `build/NAME/sweep/CORNER.csv`, `views/NAME/datasheet.md` and its plots |

The device tables hold gm/ID, intrinsic gain, current density, fT and the terminal capacitances of nfet_01v8 and pfet_01v8 at the drawn finger width, over L, VGS, VDS and VSB, at every corner of the specification. `broadstep.lookup` interpolates them, inverts gm/ID and gives switch resistances and trip points. The table check runs a separate ngspice deck at the unit's bias at every corner and fails when the tables are off. The design note "Device tables" in `doc/` gives the grid, the conventions and the figures.

The sizing of each design is committed in `designs/NAME/sizing.json` as whole finger counts, one finger width per device type, and resistor sections and lengths. `broadstep size` writes it, with the sizing report `sizing.md` beside it, from the design equations and a pattern search over the drawn finger counts and load that holds every row of the specification at every corner. `make size` sizes the design again and fails when the committed files differ, and the schematic and the layout are both drawn from the committed file. The search compares figures only within fixed tolerances, so the last bits of another host's BLAS kernels do not move the sizing. `make size-perturbed DESIGN=NAME` (in `make test`) sizes the design again on device tables scaled by a seeded relative error of 1e-12 and fails when the sizing moves. The model check compares the design equations with ngspice on the schematic at tt and ss_hot for every code. The design note "Design equations and sizing" in `doc/` gives the model, the margins and the figures.

While sizing, `signoff sim signoff/NAME.toml ac --schematic` runs the ac testbench on the schematic at every corner and on the mismatch samples in a few seconds.

Four testbenches serve the rows, and `signoff run` runs each on the RC netlist at every corner. The ac testbench gives gain, steps, flatness, supply current, input capacitance and the DC level of `in` at every code, and it alone runs on the mismatch samples. The noise testbench gives the input-referred noise at every code, and the iso testbench the reverse isolation at every code. The tone testbench runs a two-tone transient at the top code at two input levels, and its post script (`broadstep tone-figures`) fits the records and prints IIP3 and the slopes. The bench check runs the same decks on stand-ins with known answers (a cubic, a resistor, eight transconductors behind 1 kOhm and a divider). The design note "Testbenches" in `doc/` gives the method, the time step study and the CPU time of each testbench.

The build runs `broadstep lef` right after the layout, and Magic writes the LEF abstract with every port as a pin on the metal of its label, obstructions over the rest from li1 to met4 and the GDS bounding box as the size. The copy in `views/NAME/` is generated and committed, and sign-off fails when it differs from the one just built, so after a layout change we run `make lef-view DESIGN=NAME` and commit the result.

The guard-ring check reads the layout with KLayout and fails unless the p+ tap (tap under psdm) forms one closed ring that holds every diffusion, poly and resistor shape of the cell, has a licon and a contact up to met1 within 2 um of every point along it, and reaches the `vss` label through its metal. Extraction cannot see a missing ring, so `make test` runs the check on every design after sign-off. The ring draw cuts, narrows or shifts random pieces of the ring's tap in copies of the layout and prints how many the check catches. It is a score, not a gate, and CI does not run it. The check also holds the ring's p+ tap to the kit's minimum tap width, difftap.1 (0.15 um, `diff.width` in the rule table). A stretch narrower than that, including the neck where a shifted piece meets the rest of the ring, is left out of the ring, so the ring counts as open there. A ring that stays closed at 0.15 um or more passes even where its licons overhang the narrowed tap, since that is DRC's part (licon.1 and licon.7), so the draw's narrowings that keep 0.15 um or more still survive the check.

`signoff run` also plants four faults in copies of the project, each a patch in `tests/faults/` that changes the layout only, and each must turn a passing item into a failing one:

| fault | entries |
|---|---|
| S0's unit nfet at half finger width | lvs, step1_470, step1_698 |
| Rup and Rdn at half length | lvs, gain_max_698 |
| `out` strapped to `vdd` on met1 | lvs, gain_max_470, supply_current_c3 |
| guard ring left out | the guard-ring check |

signoff can't extract a layout whose ports are shorted, so the two spec entries of the output short get no value and stay on the pending list. `tests/test_faults.py` runs the same short on the schematic in their place.

The xschem symbol in `views/NAME/CELL.sym` has the ports in the subcircuit's order (in and the code bits on the left, out on the right, vdd above and vss below) and instantiates the cell by name. Its `spice_sym_def` includes the schematic netlist `build/NAME/CELL.spice` unless the Tcl variable `CELL_netlist` names another, such as the RC netlist (`xschem --tcl "set ::CELL_netlist build/extracted/CELL.spice"`), which holds a subcircuit of the same name and ports.

The wire resistance study (`broadstep parasitics specs/NAME.toml --corner tt`, which the make target calls after `signoff extract`) reads the RC netlist that `signoff extract signoff/NAME.toml` writes to `build/extracted/CELL.spice` (or the one given with `--netlist`). It runs the ac and noise testbenches at one corner on the schematic, on the RC netlist, on a copy with every wire resistor shorted and on one copy per net with that net's wires shorted. Each testbench is a separate ngspice run in its own folder, and the figures of the two are read together, so a figure that both print, or that neither prints, fails the study. The table gives the code 3 noise, gain and supply current of each netlist, and the share of the RC netlist's loss that each net accounts for. A run of the extracted netlist takes one to a few minutes of one core, so `--jobs` (the number of cores by default) sets how many run at once, and `--nets in,vdd` limits the study to a few nets.

The Verilog-A model in `views/NAME/CELL.va` stands in for the amplifier in system simulations. `broadstep veriloga specs/NAME.toml` writes it from the figures of the sign-off run in `build/signoff/NAME` (`--run` names another) and compiles it with OpenVAF into `build/NAME/veriloga/CELL.osdi`. The model has the cell's ports and reads the code as the number of b1 to b3 above vdd/2. Its string parameter `corner` selects tt (the default), ss_hot or ff_cold, and any other value stops the simulation. At every code and corner it holds:

- a transconductance and an output resistance, fitted to the gain at 470 and 698 MHz so that the specification's load forms the pole and the ac testbench on the model gives the transistor gains (another load moves the pole)
- the input-referred noise density at 470 MHz in V^2/Hz, and a power of frequency through the noise figure at 698 MHz
- the input capacitance behind a series resistance, fitted to Cin at both band edges, and the DC level of `in`, which `out` shares
- the supply current from `vdd` to `vss`

A cubic term puts the IIP3 of the tone testbench at the run's iip3 of code 3. Its source amplitude A follows A^2 = 2 x 50 Ohm x 10^((IIP3 - 30)/10), as in the tone plan, and the other codes take the same input-referred term. `in` is held at its level through the feedback resistor over one plus the gain, in place of the self-bias. The model has no path from `out` back to `in`, so the iso testbench has nothing to measure on it, and the real part of its input admittance is an estimate that no testbench reads.

The Verilog-A check (`broadstep va-check specs/NAME.toml`) runs the ac, noise and tone testbenches, as rendered, on the compiled model at tt and compares them with the transistor figures of the same run. Gain must agree within 0.3 dB at every code at both band edges, noise within 10 % at codes 0 and 3, IIP3 within 1 dB and the supply current within 5 %. `make test` writes the model from the sign-off run of each design and runs the check on it and on the committed copy, so a stale committed model fails. Two extractions of one layout differ in the last digits of their figures, and some fitted values of the model move by up to 10 % with them, so the committed copy can't equal the rebuilt one byte for byte. On the sign-off run that the committed model was made from (`signoff run signoff/tvws-rf-amp.toml -j 4` on the work tree that became commit 5afc45b, run folder `build/signoff/resized/tvws-rf-amp`), at tt, each cell gives the transistors and then the model:

| code | gain at 470 MHz (dB) | gain at 698 MHz (dB) | noise at 470 MHz (nV/rtHz) | noise at 698 MHz (nV/rtHz) | supply current (mA) |
|---|---|---|---|---|---|
| 0 | -1.90593, -1.90591 | -2.54681, -2.5468 | 12.2065, 12.2078 | 10.6359, 10.637 | 3.59351, 3.59351 |
| 1 | 4.12279, 4.1228 | 3.40709, 3.4071 | 5.94695, 5.94772 (not judged) | 5.27327, 5.27395 (not judged) | 3.5925, 3.5925 |
| 2 | 10.3336, 10.3336 | 9.582, 9.58199 | 2.72836, 2.72886 (not judged) | 2.48348, 2.48393 (not judged) | 3.59168, 3.59168 |
| 3 | 16.862, 16.862 | 16.1359, 16.1359 | 1.02335, 1.02366 | 0.996399, 0.996693 | 3.59111, 3.59111 |

IIP3 at code 3 reads 4.31 dBm for the transistors and 4.00 dBm for the model, 0.31 dB apart. A copy of the rendered tone testbench at a 10 ps step, run once and not kept, gave the model 4.29 dBm, so the difference is the error of the 150 ps step on the model, not of the fit. The noise of the model lies 0.01 to 0.03 % high, because the noise figures are referred to the source through the 10 nF block and the model takes them as the noise at `in`. On the earlier model of commit 1c78dc2 the check took 2.1 s of wall time and 3.7 s of CPU while a CI run shared the machine (a load average of about 2 on 8 cores). Its three ngspice runs took 0.1 s of that, and the rest is Python starting up and importing the package.

The datasheet in `views/NAME/datasheet.md` is generated and committed like the other views, and `make datasheet DESIGN=NAME` writes it after a sign-off run. The target extracts the layout of the last build with `signoff extract`, runs the sweep and then `broadstep datasheet specs/NAME.toml`. The datasheet is made from the specification, the committed sizing, the sign-off run (`report.json`, `spec/values.csv` and the run logs of the ac, noise and iso testbenches) and the sweep. It gives the ports, the corners at which the rows hold (with the specification's `off_corners` text on crossings that fail, where it has one), every row of the spec check with its limit, worst figure, corner and margin, the figures of every code at every corner, the spread of the steps over the mismatch samples, the area and supply current, the swept figures, and the rows that have no value. It names the commit and the run it was made from. `broadstep datasheet` stops with one line when the run lacks a row, a section or a log, when a line of `values.csv` can't be read, or when the report and the values disagree on a worst figure, a limit or a verdict. The plots are SVG files from matplotlib with a fixed hash salt and no date, and the layout is a PNG drawn by KLayout's LayoutView with the kit's layer colours, so two writes from the same inputs give the same bytes.

The sweep (`broadstep sweep specs/NAME.toml`, `--netlist` for another RC netlist) has testbenches of its own that drive `in` as the ac testbench does. At tt, ss_hot and ff_cold it gives the gain of every code from 300 MHz to 1 GHz and Cin of every code over the band from one ac analysis, and the input-referred noise of codes 0 and 3 over the band, on a 2 MHz grid that holds both band edges. Each corner has an ac run and a noise run in folders of their own under `build/NAME/sweep/CORNER/`, one thread each, and the six run at once. The figures go to `build/NAME/sweep/CORNER.csv`, and `sweep.json` names the netlist with its sha256 and gives the CPU time of each run. The sweep leaves out sf and fs, the noise of codes 1 and 2, the isolation and the IIP3, which only the sign-off run gives.

The committed datasheets of both designs were made from their sign-off runs on the work tree that became commit 5afc45b, copied into `build/signoff/resized/NAME` (`make datasheet DESIGN=NAME RUN=build/signoff/resized/NAME`, signoff 1.6c), with the sweep on a new extraction of the same layout. Their `vdd` row and the text of their operating conditions were later brought to what the present generator writes, without a new run, and `tests/test_datasheet.py` holds both to the generator. At the band edges the swept gain of tvws-rf-amp lies within 0.0084 dB of that run's ac testbench, because two extractions of one layout differ in the last digits. On the earlier datasheet of mixer-first-buffer (commit bdcbed2), with no other job on the 8 cores, `make datasheet` took 60 s of wall time and 222 s of CPU. Of that, the six runs of the sweep took 44 s of wall time and 203 s of CPU, `signoff extract` about 13 s and `broadstep datasheet` 2.7 s of wall time. `tests/test_datasheet.py` runs the generator on a cut of the same run and of the earlier sweep (`tests/cases/datasheet/`) and runs the sweep on the schematic against the ac and noise testbenches at tt.

## Folders

| folder | contents |
|---|---|
| `broadstep/` | the Python package: specification reader, PDK tables, sizing, netlist rendering and the gdstk layout generator |
| `broadstep/templates/` | Jinja2 templates of the schematic and the testbenches |
| `specs/` | one specification file per design |
| `designs/NAME/` | committed sizing of each design, with a note on how it was derived |
| `views/NAME/` | committed views of each design, such as the Verilog-A model |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project wrote, `tests/fixtures/` files from elsewhere |
| `doc/` | design notes and the design review table |
