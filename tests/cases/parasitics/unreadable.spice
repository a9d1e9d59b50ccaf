* Test-only stand-in of the schematic that ngspice can't read
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
bgm out vss i = 1m*v(in)*(1 + v(b1)/v(vdd) + 2*v(b2)/v(vdd) + 4*v(b3)/v(vdd))
rload out vss 1k
rbias in vss 1meg
rsupply vdd vss
.ends
