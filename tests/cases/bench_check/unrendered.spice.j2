* Test-only bench check stand-in for {{ cell }} that names a value the case does not give
.subckt {{ cell }} {{ ports | join(" ") }}
rseries in gate {{ '%.10g' % resistance }}
egain out vss gate vss {{ '%.10g' % gain }}
.ends {{ cell }}
