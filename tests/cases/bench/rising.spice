* Test-only stand-in of the amplifier: a gain of 2^code coupled to 1 kOhm through 0.1 pF
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
bgain drive vss v = -v(in)*(1 + v(b1)/v(vdd) + 2*v(b2)/v(vdd) + 4*v(b3)/v(vdd))
ccouple drive out 0.1p
rload out vss 1k
rreverse out in 1meg
rsupply vdd vss 900
.ends
