* Test-only bench check stand-in for {{ cell }}: the series resistor 2.25 % high, so its noise is 1.12 % high
.subckt {{ cell }} {{ ports | join(" ") }}
rseries in gate {{ '%.10g' % (1.0225 * series) }}
* A noiseless 1 GOhm holds the gate at DC, and its divider with rseries cancels out of the input-referred noise.
rhold gate vss 1g noisy=0
egain out vss gate vss {{ '%.10g' % gain }}
.ends {{ cell }}
