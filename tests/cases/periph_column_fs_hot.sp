Column check at fs_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 85
.param supply=1.62
.include periph_column.inc
.end
