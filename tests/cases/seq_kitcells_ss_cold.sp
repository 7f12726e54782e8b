* Sequencer kit cells waking at ss 1.62 V -40 C

* Run from the repository root after rtl/build.sh.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=1.62

.include seq_kitcells_circuit.inc
.include seq_kitcells_wake.inc
.end
