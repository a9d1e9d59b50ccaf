* Test-only stand-in of the amplifier: 250 fF at in, 100 fF more per unit on past the first, in held at a coded level
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
cin in vss 250f
* cmiller carries v(in) times the units on past the first, so it adds 100 fF for each of them
cmiller in echo 100f
becho echo vss v = v(in)*(1 - (v(b1) + 2*v(b2) + 4*v(b3))/v(vdd))
blevel level vss v = 0.2*v(vdd) + 0.05*(v(b1) + 2*v(b2) + 4*v(b3))
rlevel in level 10k
rload out vss 1k
rsupply vdd vss 900
.ends
