# Sign-off run and sweep for the datasheet tests

`run/` was cut from the sign-off run of tvws-rf-amp that CI made in a clean clone of commit 38231ad (`signoff run signoff/tvws-rf-amp.toml`, signoff 1.6c, verdict OPEN). It keeps what `broadstep datasheet` reads:

- `report.json` holds the run's top-level fields and figures, and the lef and spec checks. The other checks and the input hashes are left out.
- `spec/values.csv` is the whole values file, with the 30 mismatch samples of the step rows.
- `spec/BENCH/CORNER/run.log` holds the figure lines of the ac, noise and iso testbenches at the five corners.

`sweep/` was cut from `broadstep sweep specs/tvws-rf-amp.toml` on the RC netlist that `signoff extract signoff/tvws-rf-amp.toml` wrote from the layout of the same commit (sha256 in `sweep.json`). The tables keep every point from 300 to 1000 MHz on a 10 MHz grid and the upper band edge at 698 MHz, with every column of the rows inside the band.

No figure was changed.
