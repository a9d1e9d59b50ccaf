* Test-only stand-in of the amplifier that ngspice can't read
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
rload out vss
.ends
