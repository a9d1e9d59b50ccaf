Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. They worked concrete cases through it and reported faults that they could show. A second review of the plan added two cases (R1 and R2 below), the extractions of the layout added three (E1 to E3), the first run of the optimiser added one (S1), the review of the testbench change after the first extractions added five (B1 to B5), the review of the sizing search that replaced SLSQP added five (P1 to P5), and a run off the corners added one (O1). Each finding keeps its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so, and the part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 1
     - The switch to ``in`` was left out of the noise model. At the trip point it conducts through its nfet with little overdrive and with body effect, so noise_470 and noise_698 fail at ss_hot.
     - high
     - The design equations hold 4kT times the conductance of every switch, its gate pole and its capacitance, and the optimiser sizes both halves of both switches at every corner (design note "Design equations and sizing"). The device tables sweep VSB, and their switch lookup is within 2 % of an .op run at every corner (``make table-check``).
     - The model check at every code at tt and ss_hot in CI, a unit test of the network arithmetic with eight transconductors behind 1 kOhm each against 4kT times 125 Ohm (``tests/test_model.py``), the bench check of the same circuit through the noise testbench (``make bench-check``, in CI), and the noise rows on the extracted netlist in CI.
   * - 2
     - gain_max_698 at ss_hot falls to about 12 dB with res low, 100 C and a real switch.
     - high
     - The optimiser sizes against every corner of the limits file with 1 dB of gain margin at the worst one, with a wiring allowance fitted to an extracted run. The device tables, the resistor values and the noise table are built at each corner's own process, temperature and supply.
     - The model check at ss_hot in CI, and gain_max_698 at ss_hot on the extracted netlist in CI.
   * - 3
     - Noise at codes 0 to 2 is larger than the enabled units alone predict, because disabled units are biased and ``vb`` noise reaches ``out``.
     - medium
     - The noise testbench prints input-referred noise at every code (noise_cK_470_nv, noise_cK_698_nv). The noise equation sums all eight units, every switch, the replica through vb and every resistor.
     - The model check of the noise at every code in CI, and the planted bug that leaves the disabled units' noise out, which the model check must fail (``tests/test_model.py``).
   * - 4
     - A half-length load resistor moves code 3 gain by only 0.6 to 1.0 dB, so no gain row fails and the fault entry would fail CI.
     - high
     - The patch draws every section of Rup and Rdn at half length in the layout only (``tests/faults/layout_half_length_load.patch``). signoff's lvs compares resistor lengths, and reports L = 4.605 um in the schematic against 2.3 um in the layout. For the committed sizing the sizing report predicts gain_max_698 at ss_hot of 11.55 dB with the fault, under the 12 dB limit, so the gain entry is planted as well. The review's 0.6 to 1.0 dB loss belonged to the plan's first sizing.
     - The fault entries half-length-load-lvs and half-length-load-gain-max-698. In ``signoff run signoff/tvws-rf-amp.toml -j 4`` on the work tree ahead of the commit that added them, both were caught, the gain row at 11.55 dB at ss_hot against 13.05 dB without the fault. ``tests/test_faults.py`` holds the prediction under the limit.
   * - 5
     - A half-width input device is caught only in S0.
     - medium
     - The patch draws S0's unit nfet, the device with the larger gm share, at 2 um fingers instead of 4 um in the layout only (``tests/faults/layout_half_width_slice.patch``). The sizing report predicts step 1 of 7.40 to 7.58 dB with the fault.
     - The fault entries half-width-slice-lvs, half-width-slice-step1-470 and half-width-slice-step1-698, all caught in the same run. Step 1 reached 7.64 to 7.72 dB at 470 MHz and 7.61 to 7.68 dB at 698 MHz over the five corners. The review asked for a prediction at least 0.5 dB past the limit. The prediction is 0.40 dB past it, so that test in ``tests/test_faults.py`` is a listed miss (strict xfail).
   * - 6
     - ``out`` shorted to ``vdd`` gives a zero AC output, so the logarithm fails and ngspice voids the run.
     - medium
     - The ac, noise and iso testbenches floor every magnitude before the logarithm and divide only by floored values. The tone testbench prints a failing IIP3 when its slopes leave their bands.
     - ``tests/test_benches.py`` runs the ac, noise and iso testbenches on a stand-in with ``out`` tied to ``vdd`` and the ac testbench on one whose output lies just above and just below the floor. Gain, steps and noise print finite failing figures with no ngspice error. The isolation of that stand-in reads about 146 dB and passes its row, which stays a listed miss of the tests. The fault entry output-short-lvs is caught. signoff can't extract a layout whose ports ``out`` and ``vdd`` are shorted, so the entries on gain_max_470 and supply_current_c3 get no value and stay on the pending list with a 'tool:' reason. ``tests/test_faults.py`` stands in for them with the ac testbench at tt on the schematic with ``out`` strapped to ``vdd`` through 0.1 Ohm: gain_max_470 reads -50.2 dB and supply_current_c3 33.7 mA.
   * - 7
     - Continuous widths cannot be drawn at a fixed finger width, and a replica in another model bin moves its trip point.
     - medium
     - sizing.json holds whole finger counts and one finger width per device type. The optimiser rounds the relaxed counts, solves the load again and evaluates every row at the drawn point. The schematic and the layout both read it. The device tables are swept at that finger width, and the table check refuses a sizing at another.
     - ``tests/test_optimise.py`` (whole counts, every row at the rounded point, the same sizing twice, an infeasible specification), ``tests/test_sizing.py``, ``tests/test_netlist.py`` and ``tests/test_tables.py``, and lvs in CI.
   * - 8
     - The LEF was written after sign-off, so sign-off judged a stale one.
     - medium
     - ``broadstep lef`` has Magic write the LEF abstract from the GDS right after the layout, in ``make build-NAME``. The committed copy in ``views/NAME/`` is the one that signoff's lef check judges, and a rebuilt entry compares it with the LEF of the build.
     - The lef and rebuilt items of ``signoff run`` in the CI run of the commit that added them. ``tests/test_lef.py`` checks the size, the pins and a byte-equal rebuild.
   * - 9
     - CI time, with the two-tone run on the extracted netlist at 3 to 7 minutes.
     - medium
     - The testbenches are split into ac, noise, iso and tone, and only the ac testbench runs on the mismatch samples. The tone testbench runs one beat period at a 150 ps step on the RC netlist (about 4 min of CPU a corner at tt). KLU solves every analysis but noise, for which the noise testbench takes the sparse solver. In the CI run of commit d9c7a8e the spec check took 418 s and ``make test`` 900 s on 8 cores. The design note "Testbenches" gives the CPU time of each testbench and an estimate for two cores, which no run has measured.
     - The CI log prints the time of ``make test``. The CI run of commit d9c7a8e, and ``make bench-cost``.
   * - 10
     - Cin left out the Miller term, so code 3 Cin is near 400 fF, not 159 fF.
     - medium
     - Cgd sits between each unit's gate and ``out`` in the model's network, so Cin carries the Miller term at every code.
     - The model check of Cin at every code in CI (within 3 % of ngspice for the committed sizing). For that sizing the Miller term is about 6 % of Cin, because the switches hold most of it, so the planted bug that drops Cgd is caught on the reverse isolation, not on Cin.
   * - R1
     - A Verilog-A model that takes its noise from the code 3 figure is far too quiet at the low codes. On the extracted netlist at tt (``signoff run`` in a clean clone at commit e4eee65), the ac testbench gives 11.4 nV/rtHz at code 0 against 1.25 nV/rtHz at code 3 (470 MHz), a factor of 9.
     - medium
     - The noise testbench prints noise at every code. The Verilog-A model takes the noise of every code and corner from those figures of the sign-off run, and its check runs the noise testbench on the compiled model.
     - ``broadstep va-check`` in ``make test`` compares the model's noise with the transistors' at codes 0 and 3 within 10 %. On the run the committed model was made from, the two lie 0.01 to 0.04 % apart at tt. The planted bug that writes the noise in V/rtHz fails the check (``tests/test_veriloga.py``).
   * - R2
     - A fixed output pole of at least 1 GHz uses up the gain and current margins. We ran the ac testbench on the schematic (``signoff sim ... ac --schematic``) with a copy of sizing.json at commit 28e9263 whose load_up and load_down sections were raised from 2 to 3 and to 4. 1.5 times the load conductance (three sections a side) still left the pole near 0.93 GHz at ss_hot, lowered gain_max_698 there from 14.28 to 12.93 dB, and raised the ff_cold current from 6.52 to 7.01 mA. Twice the load conductance missed gain_max_698 (11.69 dB).
     - medium
     - No fixed pole. The optimiser chooses the load with the other variables from the binding gain, noise, step and current rows with their margins, and lowers the stretch flatness only while every target margin still holds.
     - The sizing report, which gives every row at every corner and the target margins that hold.
   * - E1
     - In the first sign-off run of the layout (``signoff run signoff/tvws-rf-amp.toml`` at commit 81fe20c), step 1 fell to 4.5 dB at ss_hot and 698 MHz. The off switch between ``in`` and a disabled gate carried 10.7 fF of strap coupling per unit, so ``in`` reached the gates that should sit at ``vb`` and lifted the code 0 gain by about 0.6 dB. The ``out`` wiring added about 150 fF, which took gain_max_698 at ss_hot down to 12.09 dB.
     - high
     - The switch to ``vb`` grew from 8 um nfet and 16 um pfet to 16 um and 32 um, and the ``vb`` decoupling capacitor from 2 pF to about 4 pF, so the disabled gates are held harder. The layout contacts the two sides of the switch from opposite ends and puts the nfet and pfet rows face to face, which cut the coupling to about 1.3 fF per unit and the ``out`` wiring to about 46 fF (capacitors of the netlist from ``signoff extract`` at commit 555e357, summed per net pair). The load went to 2.4 kOhm a side for gain at 698 MHz.
     - The step rows and gain_max_698 on the extracted netlist in CI.
   * - E2
     - The layout kept only 3.5 % of noise margin at ss_hot after extraction: 1.93 nV/rtHz at 698 MHz against 2 (``signoff sim signoff/tvws-rf-amp.toml ac --samples 0`` at commit 3f4a6aa). The RC netlist had 31 % more code 3 noise than the schematic at tt and 7.8 % less supply current, while the C-only extraction matched the schematic. Shorting one net's wires at a time (``broadstep parasitics`` at tt on the layout of commit 3f4a6aa) put 62 % of the added noise in the unit gate nets and 29 % in ``in``, and 86 % of the lost current in ``vdd`` and ``vss``.
     - high
     - The unit fingers are contacted at both ends, and both gate bars are strapped on met3 to the g line. The ``in`` port sits on a met3 bus over the nfet switches, and the ``vdd`` and ``vss`` ports on the straps over the tap bars that feed the sources. At commit e6c65d2 the noise at ss_hot is 1.784 nV/rtHz at 698 MHz (11 % of margin), 13 % over the schematic at tt and 7 to 8 % over it at ss_hot, and the current is 5.8 % and 3.3 % under it. The plan's 5 % and 3 % are not reached. With 4 um fingers the gate poly alone sets a floor above 5 % at tt, and 2 um nfet fingers came closer to their own schematic but gave more absolute noise and less gain at ss_hot, so the sizing stays. designs/tvws-rf-amp/README.md gives the figures and the study.
     - ``make parasitics`` (``broadstep parasitics``) at tt and ss_hot, whose unit test checks the added noise of a 200 Ohm wire against sqrt(4kTR) within 2 %. The noise and current rows on the extracted netlist in CI.
   * - E3
     - A narrower sizing makes the decoupling capacitor fall back to eight rows, and the middle rows lie about 20 um from any p+ tap. Magic's full DRC then reports latch-up rule LU.2 (units of 2 nfet and 4 pfet fingers with switches of half the fingers, 24 markers). The committed sizing was clean.
     - medium
     - p+ tap strips tied to ``vss`` go between the capacitor's row pairs, as few as keep every point of its diffusion within 15 um of a tap. The capacitor keeps its fingers, width and length.
     - ``tests/test_narrow_drc.py`` runs the kit's DRC through ``signoff run ... --only drc`` on that narrow sizing, kept in ``tests/cases/narrow``. ``tests/test_decap.py`` checks the reach and the choice of strips.
   * - S1
     - The first run of the optimiser took units of 8 nfet and 4 pfet fingers and a 0.4 kOhm load. Every corner row held its margin, but the 30-sample Monte Carlo of the schematic gave step 1 from 5.23 to 7.40 dB (``signoff sim signoff/tvws-rf-amp.toml ac --schematic`` on that sizing, not committed). A vb offset of 10 mV shifted ``out`` by about 35 mV at code 0 and moved the code 0 gain by 2.2 dB in the model.
     - high
     - The optimiser also holds the Monte Carlo step rows at tt with vb moved either way by an offset that scales with the replica's width (15 mV for three 4 um fingers, fitted to two Monte Carlo runs), and the replica takes up to six fingers.
     - The Monte Carlo rows of the sizing report, and the 30-sample step rows on the extracted netlist in CI.
   * - B1
     - The RC transient at tt with a 50 ps step stopped at 192 ns with "Timestep too small" in an earlier run, so a step study that takes the half-step run as its reference leans on a run that does not finish, and one failed corner voids sign-off.
     - high
     - A step and tolerance set is taken only once it has finished at every corner. The decks save only v(out) over the fitted record. On the layout of this issue every candidate finished at every corner, 50 ps at tt included, so the earlier stop did not recur. The second design must finish at the same setting before it stands for both.
     - ``make tone-candidates`` (design note "Testbenches", time step study), and the tone testbench at five corners in CI.
   * - B2
     - A coarse step can be wrong by several dB in either direction while a run at half that step agrees with it (100 ps on the schematic gave +4.41 dBm at the default tolerances and -3.29 dBm with reltol 1e-5).
     - high
     - The references are a 5 us record at 10 ps on the schematic and a 20 ps step on the RC netlist, each at tt and ss_hot at default and tight tolerances, as make targets outside CI. IIP3 comes from two input levels at every corner, and a slope outside its band prints a failing figure. The study reproduced the fault (IM3 slopes of 0.06 to 2.3 at 100 ps with reltol 1e-5 on the schematic) and traced it to a step that follows the beat, so the testbench tightens Newton's tolerance and keeps the truncation allowance with trtol.
     - ``make tone-reference`` and ``make tone-candidates`` and their table in the design note "Testbenches", the slopes in every tone run, and ``tests/test_tone.py`` (slopes just inside and just past each band edge).
   * - B3
     - A record shorter than one beat period leaves the fit's columns 2.6 MHz apart correlated, so an error outside the model is magnified in the 670.4 MHz coefficient.
     - medium
     - The record is one beat period (384.6 ns) after 50 ns of settling. The fit refuses a record shorter than the period of its two closest frequencies, a step too coarse for the third-order group and a condition number above 1000.
     - ``tests/test_tone.py``: records of 100 and 200 ns fail, known amplitudes at the four frequencies on an uneven grid, a missing or garbled record.
   * - B4
     - Pin read from the interpolated v(in) loses about 0.13 dB at a 100 ps step.
     - medium
     - Pin comes from the source amplitude. The DC block is 10 nF against about 3.6 pF of code 3 Cin (CI run of commit ff7e099), which costs about 0.003 dB.
     - The cubic case of the bench check, whose IIP3 is analytic (within 0.5 dB, and 0.02 dB off in the CI run of commit d9c7a8e).
   * - B5
     - Two designs at 30 minutes each fill the 60 minutes of CI, and at a 20 ps step one tone run alone costs more than the whole job.
     - medium
     - The tone testbench runs at 150 ps (about 5 minutes of CPU a corner). One design's sign-off adds at most 20 minutes of wall time to CI on 8 cores, and the design note "Testbenches" gives the CPU time of every testbench.
     - The CI run of commit d9c7a8e (``make test`` in 900 s on 8 cores, the spec check in 418 s), and ``make bench-cost`` at commit 17aca91 (design note "Testbenches", cost).
   * - P1
     - The search ends on the ends of its ranges. mixer-first-buffer stops with its load at the lowest point of the grid (500 Ohm a side) and both designs with switch_in_n at 32 fingers. With the load grid from 300 Ohm and switch_in_n up to 64, the search ended at units of 3 and 4 fingers, switch_in_n 64 and 440 Ohm, with 1.161 dB of flatness against 1.342 dB, every target held. For tvws-rf-amp every switch_in_n from 33 to 64 gave a flatter point (1.174 dB at 64 against 1.268 dB). The sizing report did not say that a variable sat on a bound.
     - medium
     - The sizing report names every variable left at an end of its range. The bounds stay, because flatness is a stretch row and a wider switch adds to Cin and area. We have not weighed that trade, and the design note "Design equations and sizing" says so.
     - ``tests/test_optimise.py`` (variables on a bound are named, one step inside are not), the section "Search" of each committed sizing report.
   * - P2
     - The search is local. Started from the old SLSQP sizing (units of 2 and 8 fingers, switches 32 and 9, 6 and 13, 1346 Ohm), it ends after 28 polls at units of 2 and 10 fingers with 1.588 dB of flatness, against 1.268 dB from the fixed start.
     - medium
     - None made. The start is fixed, so the result does not depend on the host, and every binding row holds its target at the point reached. Only the stretch flatness would gain from more starts, and each start costs about 4 minutes of CPU, twice for each design in ``make test``.
     - ``make size-perturbed`` and ``make size`` in CI, which hold the committed sizing.
   * - P3
     - The DC level of ``out`` and the replica's trip point were solved with brentq to 1e-6 V. With 1e-12 V the scores moved by up to 3.4e-5 of a target, 34 times the search's tolerance, so the tolerance argument rested on the DC point using no BLAS.
     - low
     - Both are solved to 1e-12 V. The committed sizings stayed the same, and one figure of the mixer-first-buffer report moved in its last printed digit.
     - ``make size`` and ``make size-perturbed`` in CI.
   * - P4
     - The top fifth of the load grid (9.92 to 20 kOhm) can't be drawn with one section of at most 20 um, so its candidates scored nothing.
     - low
     - The load grid ends at 9.9 kOhm.
     - ``tests/test_optimise.py`` draws both ends of the load grid.
   * - P5
     - A search that runs out of polls returned its point with no word of it.
     - low
     - The sizing report says after how many polls the search ended and whether it stopped at its limit (400 polls, against 21 and 22 for the committed sizings).
     - ``tests/test_optimise.py`` (the report lines of a converged and a stopped search, and a search held to two polls).
   * - O1
     - Supply and temperature crossings off the specification's corners fail rows of tvws-rf-amp, such as slow transistors at 1.6 V and -40 C.
     - low
     - None to the circuit. The datasheets and README say where the rows hold.
     - ``tests/test_datasheet.py``
