Bench reference check at sf_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param supply=1.62
.include periph_reference.inc
.end
