* Test-only stand-in of the amplifier: out = 0.9 V - 4 v + 25 v^3 of the input about its 0.9 V bias
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
bmid mid vss v = 0.9
rbias in mid 10k
* The cube is a product because ngspice takes x^3 as |x|^3 unless a compatibility mode is set.
bout out vss v = 0.9 - 4*v(in, mid) + 25*v(in, mid)*v(in, mid)*v(in, mid)
.ends
