* Test-only bench check stand-in for {{ cell }}: the cubic with a3 at 0.885 of the case's, its IIP3 0.53 dB higher
.subckt {{ cell }} {{ ports | join(" ") }}
bmid mid vss v = v(vdd, vss)/2
rbias in mid 10k
* STEERING
bshare share vss v = ({% for unit in units %}{% if not loop.first %} + {% endif %}v({{ unit.en }}){% endfor %})/v(vdd)/{{ units | length }}
* CUBIC
* The cube is a product because ngspice takes x^3 as |x|^3 unless a compatibility mode is set.
bout out vss v = v(mid, vss) + {{ '%.10g' % a1 }}*v(share, vss)*v(in, mid) + {{ '%.10g' % (0.885 * a3) }}*v(in, mid)*v(in, mid)*v(in, mid)
.ends {{ cell }}
