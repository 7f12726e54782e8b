// Sense path model testbench

`timescale 1ns / 1ps

module sa_model_tb;

  localparam real PERIOD = 10.0;
  localparam real VDD = 1.80;
  localparam real SPLIT = 0.060;
  localparam real PD_FALL_LATE = 1.0;
  localparam real PD_FALL_EARLY = 0.1;
  localparam real PD_RISE = 0.2;
  localparam real NONE = -1.0;

  logic clk;
  logic pd = 1'b1;
  logic pch = 1'b0;
  logic sae = 1'b0;
  real  bl = VDD;
  real  blb = VDD;
  logic dout, ready, precharge;
  real  idd_a;

  int   failures = 0;
  int   checks = 0;
  real  released_at = 0.0;
  real  ready_rose_at = 0.0;
  real  dout_moved_at = 0.0;

  sa_model dut (.*);

  // Rising edges at every multiple of the period
  initial forever begin
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2);
  end

  // Fail on any unknown output, from the first instant
  initial begin
    #0.01;
    forever begin
      checks++;
      if ($isunknown(dout) || $isunknown(ready) || $isunknown(precharge)) begin
        failures++;
        $display("FAIL %0.2f ns: unknown output (dout=%b ready=%b precharge=%b)", $realtime, dout, ready, precharge);
      end
      #0.25;
    end
  end

  // Time the edges of READY and DOUT
  always @(posedge ready) ready_rose_at = $realtime;
  always @(dout) dout_moved_at = $realtime;

  task automatic latch_clock_low(input string what, input real span);
    real stop;
    stop = $realtime + span;
    while ($realtime < stop) begin
      checks++;
      if (dut.latch_clock !== 1'b0) fail({what, ": latch clock not low"});
      #0.05;
    end
  endtask

  // Wait for an absolute time, which must not have passed
  task automatic wait_until(input real time_ns);
    if (time_ns < $realtime) fail($sformatf("testbench step due at %0.3f ns came late", time_ns));
    else #(time_ns - $realtime);
  endtask

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.2f ns, %s", $realtime, message);
  endtask

  task automatic expect_bits(input string what, input logic want_ready, input logic want_precharge,
                             input logic want_dout);
    checks++;
    if (ready !== want_ready || precharge !== want_precharge || dout !== want_dout)
      fail($sformatf("%s: ready=%b precharge=%b dout=%b, expected %b %b %b", what, ready, precharge, dout,
                     want_ready, want_precharge, want_dout));
  endtask

  // Run one read cycle from the rising edge now, releasing PD first when pd_fall is not NONE
  task automatic read_cycle(input logic bit_value, input string what, input real pd_fall);
    real  start;
    real  sae_at;
    logic previous;
    logic release_cycle;
    start = $realtime;
    previous = dout;
    release_cycle = pd_fall != NONE;

    // Release within the launch window
    if (release_cycle) fork
      begin
        #(pd_fall) pd = 1'b0;
        released_at = $realtime;
      end
    join_none

    // Precharge, then the split from 2.5 ns
    #0.05 pch = 1'b1;
    wait_until(start + 1.5);
    expect_bits({what, ", precharge"}, !release_cycle, 1'b1, previous);
    wait_until(start + 2.0);
    pch = 1'b0;
    #0.1 expect_bits({what, ", precharge released"}, !release_cycle, 1'b0, previous);
    wait_until(start + 2.5);
    bl  = bit_value ? VDD : VDD - SPLIT;
    blb = bit_value ? VDD - SPLIT : VDD;

    // READY from the falling edge of the release cycle
    wait_until(start + PERIOD / 2 - 0.1);
    expect_bits({what, ", before the falling edge"}, !release_cycle, 1'b0, previous);
    #0.2 expect_bits({what, ", after the falling edge"}, 1'b1, 1'b0, previous);
    checks++;
    if (release_cycle && (ready_rose_at < start + PERIOD / 2 - 0.001 || ready_rose_at > start + PERIOD / 2 + 0.01))
      fail($sformatf("%s: READY rose at %0.3f ns, not at the falling edge %0.3f ns", what, ready_rose_at,
                     start + PERIOD / 2));

    // Sense at 6 ns, without waiting for an edge after the release
    wait_until(start + 6.0);
    sae = 1'b1;
    sae_at = $realtime;
    #3.0 expect_bits({what, ", DOUT settled"}, 1'b1, 1'b0, bit_value);
    checks++;
    if (dout_moved_at < sae_at) fail($sformatf("%s: DOUT did not move after SAE", what));
    #0.5 sae = 1'b0;
    if (release_cycle) begin
      checks++;
      if (dout === bit_value && dout_moved_at > sae_at && dout_moved_at < start + PERIOD)
        $display("%s: wake-up %0.3f ns from PD's fall to DOUT, READY at %0.3f ns", what,
                 dout_moved_at - released_at, ready_rose_at - start);
      else
        fail($sformatf("%s: DOUT did not settle in the release cycle", what));
    end
    wait_until(start + PERIOD);
  endtask

  initial begin
    // Power-down: outputs held, leakage only
    #(PERIOD * 2 - 1.0);
    expect_bits("power-down", 1'b0, 1'b0, 1'b0);
    checks++;
    if (!(idd_a < 20.0e-9)) fail($sformatf("power-down current %g A", idd_a));

    // SAE in power-down leaves the latch clock low
    bl = VDD;
    blb = VDD - SPLIT;
    sae = 1'b1;
    latch_clock_low("SAE in power-down", 0.9);
    sae = 1'b0;
    expect_bits("SAE in power-down", 1'b0, 1'b0, 1'b0);
    wait_until(PERIOD * 2);

    // Release, then pulse SAE before the reset release, which leaves the latch clock low
    #(PD_FALL_EARLY) pd = 1'b0;
    released_at = $realtime;
    #0.05 sae = 1'b1;
    latch_clock_low("SAE before the reset release", dut.T_RELEASE_NS - 0.15);
    sae = 1'b0;
    latch_clock_low("SAE fallen before the reset release", dut.T_CTRL_NS + 0.05);

    // Pulse SAE after the reset release, which clocks the latch before READY rises
    wait_until(released_at + dut.T_RELEASE_NS + dut.T_CTRL_NS + 0.1);
    sae = 1'b1;
    #(dut.T_CTRL_NS + 0.05);
    checks++;
    if (dut.latch_clock !== 1'b1 || ready !== 1'b0)
      fail($sformatf("SAE after the reset release: latch clock %b, READY %b, expected 1 0", dut.latch_clock, ready));
    sae = 1'b0;
    pd = 1'b1;
    #0.1 expect_bits("early SAE, power-down again", 1'b0, 1'b0, 1'b0);
    wait_until(PERIOD * 4);

    // Release at the end of the launch window and read in the release cycle, then the other bits
    read_cycle(1'b1, "release-cycle read, PD at 1.0 ns", PD_FALL_LATE);
    read_cycle(1'b0, "second read", NONE);
    read_cycle(1'b1, "third read", NONE);

    // Power-down again forces DOUT low at once
    #(PD_RISE) pd = 1'b1;
    #0.1 expect_bits("power-down again", 1'b0, 1'b0, 1'b0);
    #(PERIOD * 2 - PD_RISE - 0.1);
    expect_bits("held in power-down", 1'b0, 1'b0, 1'b0);

    // Release at the start of the launch window
    read_cycle(1'b1, "release-cycle read, PD at 0.1 ns", PD_FALL_EARLY);
    read_cycle(1'b0, "next read", NONE);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
