* Test-only stand-in of the amplifier with out tied to vdd
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
rshort out vdd 0.001
rload out vss 1k
rbias in vss 10k
.ends
