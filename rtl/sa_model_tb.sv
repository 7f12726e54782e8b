// Sense path model testbench

`timescale 1ns / 1ps

module sa_model_tb;

  localparam real PERIOD = 10.0;
  localparam real VDD = 1.80;
  localparam real SPLIT = 0.060;
  localparam real WAKE_LIMIT = 20.0;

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
  real  released_at;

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

  task automatic expect_bits(input string what, input logic want_ready, input logic want_precharge,
                             input logic want_dout);
    checks++;
    if (ready !== want_ready || precharge !== want_precharge || dout !== want_dout) begin
      failures++;
      $display("FAIL %0.2f ns, %s: ready=%b precharge=%b dout=%b, expected %b %b %b", $realtime, what,
               ready, precharge, dout, want_ready, want_precharge, want_dout);
    end
  endtask

  // Run one read cycle from the rising edge now; SAE at 6 ns, the split from 0.5 ns
  task automatic read_cycle(input logic bit_value, input string what);
    real start;
    start = $realtime;
    #0.05 pch = 1'b1;
    #0.45 begin
      bl  = bit_value ? VDD : VDD - SPLIT;
      blb = bit_value ? VDD - SPLIT : VDD;
    end
    #1.5 pch = 1'b0;
    #0.1 expect_bits({what, ", precharge released"}, 1'b1, 1'b0, dout);
    #(start + 6.0 - $realtime) sae = 1'b1;
    #3.0 expect_bits({what, ", DOUT settled"}, 1'b1, 1'b0, bit_value);
    #0.5 sae = 1'b0;
    #(start + PERIOD - $realtime);
  endtask

  initial begin
    // Power-down: outputs held, leakage only
    #(PERIOD * 2 - 1.0);
    expect_bits("power-down", 1'b0, 1'b0, 1'b0);
    checks++;
    if (!(idd_a < 20.0e-9)) begin
      failures++;
      $display("FAIL %0.2f ns: power-down current %g A", $realtime, idd_a);
    end

    // SAE in power-down decides nothing
    bl = VDD;
    blb = VDD - SPLIT;
    sae = 1'b1;
    #0.9 sae = 1'b0;
    expect_bits("SAE in power-down", 1'b0, 1'b0, 1'b0);

    // Release just after the edge; the sequencer holds precharge until the next edge
    #0.3 pd = 1'b0;
    released_at = $realtime;
    #(PERIOD / 2) expect_bits("released, before the first edge", 1'b0, 1'b1, 1'b0);
    sae = 1'b1;
    #1.0 sae = 1'b0;
    expect_bits("SAE before READY", 1'b0, 1'b1, 1'b0);
    #(PERIOD * 3 - $realtime);

    // First read at the first edge after the release, then the other bit
    fork
      #0.1 expect_bits("first edge", 1'b1, 1'b1, 1'b0);
    join_none
    fork
      begin
        @(posedge dout);
        checks++;
        if ($realtime - released_at > WAKE_LIMIT) begin
          failures++;
          $display("FAIL wake-up took %0.3f ns", $realtime - released_at);
        end else begin
          $display("wake-up %0.3f ns from PD release to DOUT", $realtime - released_at);
        end
      end
    join_none
    read_cycle(1'b1, "first read");
    read_cycle(1'b0, "second read");
    read_cycle(1'b1, "third read");

    // Power-down again forces DOUT low at once
    #0.2 pd = 1'b1;
    #0.1 expect_bits("power-down again", 1'b0, 1'b0, 1'b0);
    #(PERIOD * 2);
    expect_bits("held in power-down", 1'b0, 1'b0, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
