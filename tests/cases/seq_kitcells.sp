* Sequencer kit cells waking at tt

* Run from the repository root after rtl/build.sh.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include seq_kitcells_circuit.inc
.include seq_kitcells_wake.inc
.end
