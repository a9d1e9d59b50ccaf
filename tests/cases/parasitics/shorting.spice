* Test-only piece of an extracted netlist, written as Magic writes it, for the shorting of one net
.subckt tvws_rf_amp in out b1 b2 b3 vdd vss
X0 net_51_295_6_21__a_10259_1242t5 b3n__a_207_2079t6 vb__a_163_4654t71 vss__label1xt126 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 out__label6xt45 net_51_295_6_21__a_10259_1242t36 vss__label1xt117 vss__label1xt94 sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 in__label2xt64 b3n__a_207_2079t27 net_51_295_6_21__a_10259_1242t0 vdd__label0xt47 sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 out__label6xt66 vss__label1xt145 vss__label1xt142 sky130_fd_pr__res_high_po_0p69 l=3.975
X4 in__label2xt19 b1 in__label2xt41 vss__label1xt193 sky130_fd_pr__nfet_01v8
+ ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
Rw0 in__label2xn150 in__label2xt64 217.851
Rw1 in__label2xn150 in__label2xt19 366.293
Rw2 in in__label2xn150 10.6373
Rw3 in in__label2xt41 271.92
Rw4 net_51_295_6_21__a_10259_1242n3 net_51_295_6_21__a_10259_1242t5 12.5
Rw5 net_51_295_6_21__a_10259_1242n3 net_51_295_6_21__a_10259_1242t36 12.5
Rw6 net_51_295_6_21__a_10259_1242n3 net_51_295_6_21__a_10259_1242t0 25.01
Rw7 out out__label6xt45 3.2
Rw8 out out__label6xt66 4.7
Rw9 vss vss__label1xt126 1.1
Rw10 vss vss__label1xt117 1.3
Rw11 vss__label1xt117 vss__label1xt94 0.9
Rw12 vss vss__label1xt145 2.2
Rw13 vss__label1xt145 vss__label1xt142 2.4
Rw14 vss vss__label1xt193 0.7
Rw15 vdd vdd__label0xt47 1.9
Rw16 vb vb__a_163_4654t71 40.2
Rw17 b3n b3n__a_207_2079t6 55.1
Rw18 b3n b3n__a_207_2079t27 55.1
Cw0 net_51_295_6_21__a_10259_1242n3 in__label2xn150 1.2e-16
Cw1 net_51_295_6_21__a_10259_1242t36 vss__label1xt117 3.4e-16
Cw2 net_51_295_6_21__a_10259_1242t5 net_51_295_6_21__a_10259_1242t0 5e-19
Cw3 out__label6xt45 vss 2.1e-15
.ends tvws_rf_amp
