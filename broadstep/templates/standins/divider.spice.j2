* Bench check stand-in for {{ cell }}: a resistive divider from out to in, over a resistor from in to vss
.subckt {{ cell }} {{ ports | join(" ") }}
rupper out in {{ '%.10g' % upper }}
rlower in vss {{ '%.10g' % lower }}
.ends {{ cell }}
