# Testbenches

Four testbenches serve the rows of the specification. Each is a Jinja2 template in `broadstep/templates/`, rendered by `broadstep netlist` into `build/NAME/benches/`, and `signoff run` runs each on the RC netlist of the layout at every corner. Every testbench steps the code inside its own deck, so the netlist is loaded once a run.

| testbench | analyses | figures | runs in sign-off |
|---|---|---|---|
| ac | op and ac over the band (58 points) at every code | gain_cK_470_db, gain_cK_698_db, stepK_470_db, stepK_698_db, flat_cK_db, idd_cK_ma, cin_cK_470_ff, cin_cK_698_ff, in_cK_v | five corners, and the 30 mismatch samples at tt |
| noise | noise at both band edges at every code | noise_cK_470_nv, noise_cK_698_nv, and noise_470_nv, noise_698_nv at code 3 | five corners |
| iso | ac over the band at every code, with `out` driven | iso_cK_470_db, iso_cK_698_db | five corners |
| tone | transient at code 3 at two input levels, fitted by `broadstep tone-figures` | iip3_dbm, iip3_l0_dbm, iip3_l1_dbm, tone_gain_l0_db, tone_gain_l1_db, tone_slope, im3_slope | five corners |

The input is driven from an ideal source through a 10 nF DC block, and the specification's load sits on `out`. Gain, step, flatness and Cin are read from v(in) and v(out). Cin is Im(I/V) over omega at `in`, so it holds the Miller term. The noise is the input-referred density from the same source. KLU has no noise analysis, so the noise testbench switches to the sparse solver after every reset. The iso testbench drives `out` through 50 Ohm and a 10 nF block and terminates `in` in 50 Ohm through 10 nF, so the self-bias is untouched, and one copy of the block serves it.

Only the ac testbench runs on the mismatch samples, because the sample rows of the specification read nothing else. Every magnitude is floored before the logarithm and every ratio divides by a floored value, so a dead or shorted output prints finite failing figures instead of an ngspice error.

## Two-tone test

The tones come from the specification (673 and 675.6 MHz, 2.6 MHz apart), and the template computes the IM3 products (2 x 673 - 675.6 = 670.4 MHz and 678.2 MHz) and the beat period (384.6 ns). Each tone is a sine source in series with the other, so both reach the DC block from one ideal source. The first level is -30 dBm a tone on 50 Ohm (10 mV peak) and the second is 6 dB higher (19.95 mV peak). Pin comes from the source amplitude. The 10 nF block against a code 3 Cin of about 3.6 pF (cin_c3_470_ff at tt, 3,564 fF, in the CI run of commit ff7e099) divides the input by about 0.003 dB.

The deck saves only v(out), runs the transient once a level with a reset between them, and writes one beat period after 50 ns of settling to `tone_0.raw` and `tone_1.raw`. The post script `broadstep tone-figures` fits each record by least squares at the known frequencies, weighted by the time each point stands for.

- The columns are a constant, a ramp for the slow settling of the DC block, and a cosine and a sine at the tones, both IM3 and both IM5 products, the beat and its second harmonic, the second-order group (2f1, f1 + f2, 2f2) and the third-order group (3f1, 2f1 + f2, f1 + 2f2, 3f2).
- Over a whole beat period the in-band columns are orthogonal, and the fit equals a DFT on the 2.6 MHz grid. A record shorter than the period of the two closest frequencies is refused, and so is a step too coarse for the third-order group or a fit whose condition number passes 1000.
- IIP3 at each level is Pin + (P(673) - P(670.4)) / 2, and iip3_dbm is the lower of the two.
- Between the two levels the tone must grow by 0.9 to 1.1 dB per dB and the lower IM3 product by 2.6 to 3.2 dB per dB. Otherwise iip3_dbm is printed as -100 dBm and the run log says why. The IM3 band is the span of the reference runs below (2.73 to 3.09) widened by about 0.1.

## Time step study

A transient of the RC netlist costs far more than one of the schematic, so the step of the tone testbench is the coarsest that keeps IIP3 within 0.5 dB of a fine reference and finishes at every corner. `make tone-reference` and `make tone-candidates` run the study (`broadstep tone-study`) outside CI. Each run renders the tone testbench with another step, integration method and tolerance set, runs each level as its own ngspice process and writes `build/NAME/tone-study/table.md`.

The references are a 5 us record (13 beat periods, so every frequency lies on a 200 kHz grid) at a 10 ps step on the schematic, analysed by a DFT, and one beat period at a 20 ps step on the RC netlist, analysed by the fit, each at tt and ss_hot at the default and at tight tolerances (reltol 1e-5, vntol 1e-7, abstol 1e-14).

| netlist | corner | step | tolerances | record | IIP3 (dBm) | IIP3 at -30 and -24 dBm | IM3 slope | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| schematic | tt | 10 ps | default | 5 us, DFT | 4.32 | 4.51, 4.32 | 3.06 | 295 |
| schematic | tt | 10 ps | tight | 5 us, DFT | 4.30 | 4.50, 4.30 | 3.06 | 390 |
| schematic | ss_hot | 10 ps | default | 5 us, DFT | 0.80 | 0.80, 1.26 | 2.84 | 356 |
| schematic | ss_hot | 10 ps | tight | 5 us, DFT | 0.78 | 0.78, 1.25 | 2.84 | 371 |
| RC | tt | 20 ps | default | 384.6 ns | 4.67 | 4.94, 4.67 | 3.09 | 1633 |
| RC | tt | 20 ps | tight | 384.6 ns | 4.72 | 4.90, 4.72 | 3.06 | 2206 |
| RC | ss_hot | 20 ps | default | 384.6 ns | 0.37 | 0.37, 1.16 | 2.73 | 1737 |
| RC | ss_hot | 20 ps | tight | 384.6 ns | 0.44 | 0.44, 1.21 | 2.74 | 2178 |

The reference DFT resamples the record onto a uniform grid with a cubic spline and applies a Blackman-Harris window. A plain DFT lets the settling of the DC block leak into the IM3 bins. On the records of the schematic reference at tt at the default tolerances it put the lower level's IM3 bin 3.2 dB high, so IIP3 came out at 2.92 dBm against 4.51 dBm. With the window the DFT and the fit agree within 0.02 dB on the same records, and a fit of the first beat period equals one of the last. These comparisons were made by a short script on the study's records, which the project does not keep.

The candidates run on the RC netlist at every corner with the trapezoidal method, at the default tolerances and with Newton's tolerance a hundred times tighter (reltol 1e-5, "converged") while trtol is raised a hundredfold, which leaves the truncation error allowance and so the step as they were. The table gives iip3_dbm in dBm, and the CPU time of the two levels of one corner. Every candidate finished at every corner.

| step | tolerances | tt | ss_hot | ff_cold | sf | fs | CPU a corner (s) |
|---|---|---|---|---|---|---|---|
| 200 ps | default | 4.71 | -0.33 | slope 2.18, fails | 5.35 | 2.46 | 215 to 241 |
| 200 ps | converged | 4.71 | -0.32 | 13.88 | 5.36 | 2.47 | 228 to 296 |
| 150 ps | default | 4.72 | 0.04 | slope 1.94, fails | 5.33 | 2.69 | 260 to 326 |
| 150 ps | converged | 4.73 | 0.04 | 14.04 | 5.33 | 2.70 | 268 to 358 |
| 100 ps | default | 4.72 | 0.28 | 13.10 | 5.20 | 2.79 | 373 to 460 |
| 100 ps | converged | 4.72 | 0.28 | 14.15 | 5.30 | 2.79 | 411 to 471 |
| 50 ps | default | 4.45 | 0.41 | slope 5.56, fails | 5.24 | 2.83 | 716 to 813 |
| 50 ps | converged | 4.72 | 0.41 | 14.20 | 5.28 | 2.82 | 831 to 927 |

- At the default tolerances the lower level at ff_cold is lost in Newton's error. Its IM3 product there lies about 87 dB below the tone, a few microvolts at `out`, and the slope left its band at 50, 150 and 200 ps. With Newton's tolerance tightened every step gave slopes of 3.07 at ff_cold.
- A tight reltol alone breaks the coarse steps. On the schematic at 100 ps it made the simulator shorten its steps near the peaks of the beat envelope and not near its nulls, and the IM3 slope fell to between 0.06 and 2.3 at every corner with the trapezoidal and the gear method. These were study settings run on the schematic with the template of commit f7d5924, outside the two make targets. The slope band turns each of them into a failing figure. At the default tolerances the same runs kept every step at 100 ps but the last.
- 200 ps is 0.69 to 0.77 dB under the references at ss_hot. 150 ps is 0.33 to 0.40 dB under them, inside the 0.5 dB, and 100 ps is 0.09 to 0.16 dB under them. At tt every candidate lies within 0.06 dB of the references once Newton's tolerance is tightened.

The runs of both tables are `broadstep tone-study` runs of the settings that `make tone-reference` and `make tone-candidates` list, on the layout and the testbench template of commit f7d5924, analysed again with `--analyse` at commit 61df2f8. Up to eight ran at once on eight cores, so their CPU times carry some of that load.

The tone testbench therefore runs at a 150 ps step with reltol 1e-5 and trtol 700 (`netlist.TONE`). The study has run on one design. The second design must finish at the same setting at its five corners before the setting stands for both.

## Cost

`make bench-cost` runs each testbench once on the RC netlist at one corner, one thread a run, and gives its CPU time. At tt (`broadstep bench-cost specs/tvws-rf-amp.toml --corner tt --jobs 4` at commit 17aca91, on an otherwise idle machine):

| testbench | CPU a run | runs in sign-off | CPU in sign-off |
|---|---|---|---|
| ac | 17.4 s | 35 (five corners and 30 samples) | 609 s |
| noise | 20.1 s | 5 | 100 s |
| iso | 14.8 s | 5 | 74 s |
| tone | 256 s (two levels) | 5 | 1281 s |
| all | | 50 | 2064 s |

The tone testbench takes about 60 % of the sign-off's simulation time, and the ac testbench on the mismatch samples most of the rest. The post script took 1.5 s of wall time on the ss_hot records of the CI run of commit ff7e099.

The CI run of commit d9c7a8e (`.ci/run` with an empty HOME in a clean clone) took 900 s for `make test` on 8 cores and 50 min of CPU in all. The steps took:

| step | wall time |
|---|---|
| pytest | 287 s |
| table check, model check and bench check | 7 s |
| sizing (`make size`) | 92 s |
| netlist and layout | 16 s |
| `signoff run`: lvs, drc and pex | 18 s |
| `signoff run`: spec | 418 s |
| virtual environment, device tables and the rest | about 60 s |

pytest and the spec check are from the CI log. The other steps were timed by running their make targets again in the same clone. By the times of its run folders, the 45 runs of the ac, noise and iso testbenches ended about 1.5 min into the spec check, and the five tone runs took the rest, because signoff started them last.

Up to commit bfc24a1, `make test` ran the checks, the sizing, the build and the sign-off of each design one after the other. The CI run of commit 9919a75 (`.ci/run` with an empty HOME in a clean clone, both designs) took 1,804 s for `make test` on 8 cores. Its spec checks took 406 s (tvws-rf-amp) and 408 s (mixer-first-buffer) and its faults 105 s and 112 s. The unit tests took 534 s on one thread.

Since commit 5afc45b the unit tests run on every core (pytest-xdist, one file to a worker), and then the designs are checked side by side, each on its own steps in order. Each design is now sized twice, once by `make size` and once on perturbed tables, and a sizing takes 4 to 7 min of CPU (design note "Design equations and sizing"). The CI run of commit 5afc45b (`.ci/run` with an empty HOME in a clean clone, while a sizing study used about 3 more cores of the machine) took 1,161 s for `make test`, which is nearly all of the job (19.4 min), and 99 min of CPU. Its unit tests took 136 s, its spec checks 600 s (tvws-rf-amp) and 592 s (mixer-first-buffer) and its faults 94 s and 84 s, each while the other design's checks ran.

On two cores the 99 min of CPU would take at least 50 min, close to the 60 min of CI. This is an estimate from the CPU time, not a run on two cores.

## Bench check

`make bench-check` runs the ac, noise, iso and tone testbenches as they are rendered, with a stand-in of known answer in place of the amplifier, at tt. A case fails when its figure leaves the analytic answer by more than its limit.

| case | testbench | stand-in | figure | analytic | ngspice | limit |
|---|---|---|---|---|---|---|
| cubic | tone | a memoryless cubic, a1 = -4, a3 = 25 1/V^2 | iip3_dbm | 3.29 dBm | 3.27 dBm | 0.5 dB |
| resistor | noise | 200 Ohm in series with a noiseless gain | noise_470_nv | 1.815 nV/rtHz | 1.815 nV/rtHz | 1 % |
| units | noise | eight transconductors behind 1 kOhm each | noise_470_nv at code 3 (4kT x 125 Ohm) | 1.435 nV/rtHz | 1.435 nV/rtHz | 1 % |
| divider | iso | 10 kOhm from `out` to `in` over 1 kOhm | iso_c0_470_db | 46.49 dB | 46.49 dB | 0.1 dB |

The figures are from the bench check of the CI run (`.ci/run` in a clean clone) at commit d9c7a8e. The tests move each stand-in just inside and just past its limit, and three planted patches of the tone arithmetic (the tone power halved, the tone and its IM3 product swapped, the testbench held at code 0) must fail the cubic case.

## Monte Carlo

`make mc SAMPLES=300` runs the ac testbench on 300 fixed-seed mismatch samples at tt through `signoff sim` and writes the step spread to `build/NAME/mc/report.md` (`SCHEMATIC=1` runs the schematic, `MC_JOBS` sets the parallel runs). On the RC netlist at commit 61df2f8 (`make mc MC_JOBS=8`, 9 min of wall time and 66 min of CPU) every step of the 300 samples lay inside the specification's 5 to 7 dB:

| step | mean | sigma | least | greatest |
|---|---|---|---|---|
| code 0 to 1, 470 MHz | 6.033 dB | 0.063 dB | 5.865 dB | 6.259 dB |
| code 1 to 2, 470 MHz | 6.096 dB | 0.043 dB | 5.964 dB | 6.226 dB |
| code 2 to 3, 470 MHz | 6.211 dB | 0.030 dB | 6.093 dB | 6.304 dB |
| code 0 to 1, 698 MHz | 6.004 dB | 0.063 dB | 5.837 dB | 6.217 dB |
| code 1 to 2, 698 MHz | 6.067 dB | 0.043 dB | 5.939 dB | 6.207 dB |
| code 2 to 3, 698 MHz | 6.177 dB | 0.030 dB | 6.057 dB | 6.268 dB |
