# Model's tail fit against the built bias start

The model scaled its preamplifier gain by a tail current that starts late after PD's fall and then rises exponentially. That shape had been fitted while a start-up clamp held the tail below its settled value. Once the clamp was taken out, the tail overshoots its settled value by tens of percent and settles over some 10 ns, and the fit missed by 32.2% rms at tt, 85 C. model_check then stopped with an error at 6 of its 12 runs, in the CI run of 140cf0c, so model_delay, model_sense_delay and model_wake had no value there. It also made the planted fault latch_clock_driver_long look as if it could catch nothing.

The tail term now has a decaying excess beside its rise, b = (1 - exp(-x / TAU_BIAS_NS)) (1 + BIAS_EXCESS exp(-x / TAU_EXCESS_NS)), and model_check fits the excess by least squares for each start and pair of time constants. The rms residual is 0.6 to 1.3% at every corner and at -40 C and 85 C (signoff sim of model_check on 2026-12-26), and the CI run of 4ff0e48 passes all three model rows and the planted fault.
