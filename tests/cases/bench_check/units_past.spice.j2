* Test-only bench check stand-in for {{ cell }}: every gate resistor 2.25 % high, so all noise is 1.12 % high
.subckt {{ cell }} {{ ports | join(" ") }}
* A noiseless 1 GOhm gives in and the gates their DC path.
rhold in vss 1g noisy=0
{% for unit in units -%}
rgate{{ loop.index0 }} in g{{ loop.index0 }} {{ '%.10g' % (1.0225 * gate) }}
bgm{{ loop.index0 }} out vss i = {{ "%.10g" % transconductance }}*v(g{{ loop.index0 }})*v({{ unit.en }})/v(vdd)
{% endfor -%}
rload out vss {{ '%.10g' % load }} noisy=0
.ends {{ cell }}
