# StrongARM offset from small cross-coupled devices

The first latch had a 2/0.3 input pair and 1/0.15 cross-coupled devices. Its own mismatch run at the working common mode (VDD - 0.25 V, tt, 12 samples, schematic) gave a sigma of 34 mV, against a budget of 8 mV. At this common mode the input pair runs at a large overdrive and has little gain over the cross-coupled pair, so the cross-coupled NMOS, at 0.15 um² each, set the offset.

The cross-coupled NMOS are now 6/0.6 and the input pair 4/0.5. The same run with 30 samples gives 8.0 mV (see the latch offset record).
