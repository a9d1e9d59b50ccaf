* Bench check stand-in for {{ cell }}: a noisy resistor in series with in, ahead of a noiseless ideal gain
.subckt {{ cell }} {{ ports | join(" ") }}
rseries in gate {{ '%.10g' % series }}
* A noiseless 1 GOhm holds the gate at DC, and its divider with rseries cancels out of the input-referred noise.
rhold gate vss 1g noisy=0
egain out vss gate vss {{ '%.10g' % gain }}
.ends {{ cell }}
