# Tail mirror in triode with too small a level shift

The resistor between VBC and VBN first dropped 0.21 V. The tail unit ran at an overdrive of about 0.23 V, so its drain (0.2 V below the cascode) sat in triode, and the preamplifier drew 36 uA in place of 50 uA (typical corner, operating point of the scratch bench).

The resistor now drops 0.3 V (30 kOhm, res_high_po 0.35 um by 31 um), and the tail and cascode units are 2 um wide to lower their overdrive. The tail drains sit at 0.26 to 0.30 V at every corner with 0.5 V or more across each cascode.
