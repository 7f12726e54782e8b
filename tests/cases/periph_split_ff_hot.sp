Split driver check at ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param supply=1.98
.include periph_split.inc
.end
