* Test-only noise bench that prints the code 3 supply current as well, which the ac bench also prints
vdd vdd 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vsrc src 0 dc 0 ac 1
cblock src in 10n
xdut in out b1 b2 b3 vdd 0 tvws_rf_amp
cload out 0 {cload}
.control
op
let idd = -1000*i(vdd)
echo "idd_c3_ma = $&idd"
option sparse
noise v(out) vsrc lin 2 470e6 698e6
let noise_low = 1e9*noise1.inoise_spectrum[0]
let noise_high = 1e9*noise1.inoise_spectrum[1]
echo "noise_470_nv = $&noise_low"
echo "noise_698_nv = $&noise_high"
.endc
.end
