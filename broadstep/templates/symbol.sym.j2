v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [if \{[info exists ::{{ cell }}_netlist]\} \{set ::{{ cell }}_netlist\} else \{set x {{ netlist }}\}])"
generated="by broadstep symbol from specs/{{ design }}.toml, do not edit"
}
V {}
S {}
E {}
{%- set left, right, top, bottom = -half_width, half_width, -half_height, half_height %}
L 4 {{ left }} {{ top }} {{ right }} {{ top }} {}
L 4 {{ left }} {{ bottom }} {{ right }} {{ bottom }} {}
L 4 {{ left }} {{ top }} {{ left }} {{ bottom }} {}
L 4 {{ right }} {{ top }} {{ right }} {{ bottom }} {}
{%- for pin in pins %}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 7 {{ pin.x }} {{ pin.y }} {{ pin.inner_x }} {{ pin.inner_y }} {}
T {{ '{' }}{{ pin.name }}{{ '}' }} {{ pin.text_x }} {{ pin.text_y }} 0 {{ pin.flip }} 0.2 0.2 {}
{%- endfor %}
T {@symname} {{ left + 10 }} {{ bottom + 5 }} 0 0 0.25 0.25 {}
T {@name} {{ left + 10 }} {{ top - 25 }} 0 0 0.25 0.25 {}
