* datasheet case: a deck whose included top places sa_core
.include datasheet_top.spice
xdut vdd 0 bl blb datasheet_top
.end
