* Test-only bench check stand-in for {{ cell }}: the upper resistor 1.28 % high, so the isolation is 0.11 dB high
.subckt {{ cell }} {{ ports | join(" ") }}
rupper out in {{ '%.10g' % (1.0128 * upper) }}
rlower in vss {{ '%.10g' % lower }}
.ends {{ cell }}
