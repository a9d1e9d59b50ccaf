* Test-only garbled stand-in: one wire resistor has no readable value
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
X0 out in__label2xt5 b1 b2 b3 vdd vss standin_gm
X1 in vss standin_bias
X2 vdd__label0xt3 vss standin_supply
Rw0 in in__label2xt5 2oo
Rw1 vdd vdd__label0xt3 100
.ends tvws_rf_amp

.subckt standin_gm out in b1 b2 b3 vdd vss
bgm out vss i = 1m*v(in)*(1 + v(b1)/v(vdd) + 2*v(b2)/v(vdd) + 4*v(b3)/v(vdd))
rload out vss 1k
.ends

.subckt standin_bias a b
rbias a b 1meg
.ends

.subckt standin_supply a b
rsupply a b 800
.ends
