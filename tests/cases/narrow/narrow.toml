kind = "analog"
kit = "sky130"

[[cell]]
name = "tvws_rf_amp"
layout = "build/cases/narrow/tvws_rf_amp.gds"
schematic = "build/cases/narrow/tvws_rf_amp.spice"
ports = "in out b1 b2 b3 vdd vss"
