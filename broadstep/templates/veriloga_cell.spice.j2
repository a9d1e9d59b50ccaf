* {{ cell }} as its Verilog-A model at {{ corner }}, which ngspice loads from {{ osdi }} before the deck
.model {{ cell }}_model {{ cell }} corner="{{ corner }}"
.subckt {{ cell }} {{ ports | join(" ") }}
nmodel {{ ports | join(" ") }} {{ cell }}_model
.ends {{ cell }}
