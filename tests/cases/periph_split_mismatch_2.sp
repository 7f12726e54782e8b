Split driver check at tt with mismatch seed 2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=2
.temp 27
.param supply=1.80
.include periph_split.inc
.end
