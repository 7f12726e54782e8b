# StrongARM offset at its working common mode

The StrongARM latch sees the preamplifier's outputs, which sit about 0.25 V below VDD. Its offset was therefore simulated alone with both inputs at VDD - 0.25 V, a clock edge of 50 ps through 100 Ohm and 4 fF on each output. The offset of each sample is found by bisection on the input split, with one ngspice process a sample.

| Run | Samples | Mean (mV) | Sigma (mV) | Source |
|---|---|---|---|---|
| `make latch-offset`, tt, 1.8 V, 27 C | 30 | -0.17 | 8.0 | schematic |

The specification's limit is on the whole path, where the preamplifier's gain of about 3.5 divides this figure. The whole path gives an input-referred sigma of 3.5 mV at tt over 30 samples (offset_sigma, `signoff run`, schematic). The first latch cut gave 34 mV in a 12-sample run of the same bench, and the change that brought it down is described in doc/notes/latch-offset-small-devices.md.
