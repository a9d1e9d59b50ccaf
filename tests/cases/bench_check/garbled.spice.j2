* Test-only bench check stand-in for {{ cell }} that ngspice can't read: its series resistor has no value
.subckt {{ cell }} {{ ports | join(" ") }}
rseries in gate
egain out vss gate vss {{ '%.10g' % gain }}
.ends {{ cell }}
