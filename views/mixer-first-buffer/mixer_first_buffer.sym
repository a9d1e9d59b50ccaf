v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [if \{[info exists ::mixer_first_buffer_netlist]\} \{set ::mixer_first_buffer_netlist\} else \{set x build/mixer-first-buffer/mixer_first_buffer.spice\}])"
generated="by broadstep symbol from specs/mixer-first-buffer.toml, do not edit"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in}
L 7 -100 -60 -80 -60 {}
T {in} -75 -70 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
L 7 100 -60 80 -60 {}
T {out} 75 -70 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b1 dir=in}
L 7 -100 -20 -80 -20 {}
T {b1} -75 -30 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b2 dir=in}
L 7 -100 20 -80 20 {}
T {b2} -75 10 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b3 dir=in}
L 7 -100 60 -80 60 {}
T {b3} -75 50 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 120 0 100 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {@symname} -70 105 0 0 0.25 0.25 {}
T {@name} -70 -125 0 0 0.25 0.25 {}
