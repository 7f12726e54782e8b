* Stand-in netlist for the offset tests

* Ideal comparator with a 3.0 mV input offset
.subckt ideal_comparator INP INN OUT
bdecide raw 0 V={vdd} * u(v(INP) - v(INN) - 3.0m)
rout raw OUT 1k $ with cout, a 10 ps settling well inside the 90 ps measure
cout OUT 0 10f
.ends ideal_comparator
