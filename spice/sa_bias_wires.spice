* sa_bias estimated wire loads

.subckt sa_bias_wires VBN VBC IREF VSS
cvbn VBN VSS 6f $ bias run to the core
cvbc VBC VSS 6f $ same
ciref IREF VSS 3f $ pin to switch
.ends sa_bias_wires
