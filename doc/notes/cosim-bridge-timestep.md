# Co-simulation stopped on the bridges' breakpoints

With the default step limit, ngspice stopped the d_cosim runs with "timestep too small" at clock breakpoints on the dac_bridge branch, and at ff_hot with the clock stopped. Capping the largest step (20 ps in wake_read, 50 ps in the sequencer's own ff_hot check) removed the stops. The benches and the sequencer's checks now also fail when a transient ends before its stop time.

d_cosim also starts its outputs at 0 and passes the Icarus values only at the first input event, so SEQ_HOLD reads 0 until the first clock edge. Every bench starts in power-down, where sa_ctrl gates both outputs, so this start-up never reaches the analog blocks.
