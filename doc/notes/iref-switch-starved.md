# IREF switch starved by its own source voltage

The first bias cut opened IREF with an nfet_01v8 between the pin and VBC. VBC sits near 1.1 V, so the switch had its source 1.1 V above the substrate, and the body effect lifted its threshold to about 0.8 V. With 1.8 V on its gate it could not carry 10 uA, and the ideal reference in the scratch bench drove the pin to 5.8 V (typical corner, operating point).

The switch is now a pfet_01v8_hvt with its gate on PDI. It has more than 1 V of gate drive at 1.62 V, and in power-down it is off with the pin near VDD, where the hvt device leaks well under 1 nA.
