Split driver check at tt with mismatch seed 1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.temp 27
.param supply=1.80
.include periph_split.inc
.end
