# Sign-off run for the Verilog-A tests

These files were cut from a finished sign-off run of tvws-rf-amp on the RC netlist (`signoff run signoff/tvws-rf-amp.toml -j 4`, signoff 1.6c, on the work tree of the resized design, with the run folder copied to `build/signoff/resized/tvws-rf-amp`). They keep only what `broadstep veriloga` and the Verilog-A check read:

- `report.json` holds the run's top-level fields and the spec check's status, with its iip3 item.
- `spec/values.csv` holds the header and the iip3 rows of the five corners.
- `spec/ac/CORNER/run.log` and `spec/noise/CORNER/run.log` hold the figure lines of the ac and noise testbenches at tt, ss_hot and ff_cold.

The figures are unchanged, so the model generated from this folder is the committed `views/tvws-rf-amp/tvws_rf_amp.va`.
