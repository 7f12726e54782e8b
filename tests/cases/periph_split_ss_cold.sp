Split driver check at ss_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=1.62
.include periph_split.inc
.end
