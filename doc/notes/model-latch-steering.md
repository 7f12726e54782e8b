# Model sense delay off by up to 15% from a plain logarithmic latch law

## What was seen

The first fits of the real-number model used the textbook StrongARM law, t = t0 + tau_r ln(swing / (A v)), fitted on the extracted core at splits of 10 to 30 mV and compared with the delay bench at 60 mV. Two forms were tried, both with `signoff sim signoff/ragsensewake.toml model_check` on the extracted core.

1. Decision taken where the falling StrongARM output crosses VDD/2, and the output term taken from that crossing to DOUT. The output term then depended on the split (0.43 ns at 10 mV, 0.32 ns at 30 mV, tt at -40 C), so no constant t_out fitted. delay_error_pct was 14.9% at tt, -40 C, against the 15% limit.
2. Decision taken as clock to DOUT less the output latch's own delay, with the same logarithmic law. The error fell to 6.7% at tt, but was 12.5% at ss_cold, -40 C (model 0.945 ns, transistors 1.056 ns), with the model too fast.

## Cause

At small splits both StrongARM outputs fall together for a while before they part, so the VDD/2 crossing of one output comes before the latch has decided, and the output latch waits on the real separation. That is why the first marker gave a split-dependent output term.

The second error comes from the latch's input pair. The preamplifier puts A v (about 240 mV at 60 mV and ss_cold) on the StrongARM's inputs, which steers the pair's current fully. Beyond that point a larger input no longer speeds the decision, so the decision time stops following ln(v). Between 10 and 30 mV at ss_cold, -40 C, the slope of the decision time against ln(v) already fell from 0.29 to 0.16 ns, and the straight-line fit, extrapolated to 60 mV, came out 0.1 ns short.

## Fix

The output latch's delay is measured on its own, from bench edges on its set and reset inputs, and the StrongARM decision is clock to DOUT less that delay. The latch law carries the steering of its input pair:

t = t0 + tau_r ln(v_sat / imbalance), with imbalance = v_sat tanh(A v / v_sat),

so that t0 is the decision time with the pair fully steered. model_check fits v_sat on a grid, and t0 and tau_r by least squares, from the same 10 to 30 mV points. The fitted v_sat lies between 86 and 159 mV. The error at 60 mV is now 1.7 to 3.6% at every corner and both ends of the temperature range (the same `signoff sim` runs, extracted core).
