* Test-only noise bench that runs the code 3 noise analysis and prints nothing
vdd vdd 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vsrc src 0 dc 0 ac 1
cblock src in 10n
xdut in out b1 b2 b3 vdd 0 tvws_rf_amp
cload out 0 {cload}
.control
option sparse
noise v(out) vsrc lin 2 470e6 698e6
.endc
.end
