// Model sense delay at a 60 mV split

`timescale 1ns / 1ps

module model_check_tb #(
  parameter real VDD_V           = 1.80,
  parameter real SPLIT_V         = 0.060,
  parameter real GAIN            = 3.28,
  parameter real TAU_PRE_NS      = 0.56,
  parameter real T0_NS           = 0.370,
  parameter real TAU_REGEN_NS    = 0.132,
  parameter real V_SAT_V         = 0.115,
  parameter real T_CTRL_NS       = 0.093,
  parameter real T_OUT_RISE_NS   = 0.171,
  parameter real T_OUT_FALL_NS   = 0.249,
  parameter real T_RELEASE_NS    = 0.67,
  parameter real T_BIAS_START_NS = 2.32,
  parameter real TAU_BIAS_NS     = 0.65,
  parameter real I_ACTIVE_UA     = 62.1
);

  localparam real PERIOD_NS = 10.0;
  localparam real SAE_AT_NS = 6.0;
  localparam real SAE_OFF_NS = 9.5;

  logic clk;
  logic pd = 1'b1;
  logic pch = 1'b0;
  logic sae = 1'b0;
  real  bl = VDD_V;
  real  blb = VDD_V;
  logic dout, ready, precharge;
  real  idd_a;
  real  sae_at;
  real  delay_ns [2];
  int   failures = 0;

  sa_model #(
    .GAIN(GAIN), .TAU_PRE_NS(TAU_PRE_NS), .T0_NS(T0_NS), .TAU_REGEN_NS(TAU_REGEN_NS), .V_SAT_V(V_SAT_V),
    .T_CTRL_NS(T_CTRL_NS), .T_OUT_RISE_NS(T_OUT_RISE_NS), .T_OUT_FALL_NS(T_OUT_FALL_NS),
    .T_RELEASE_NS(T_RELEASE_NS), .T_BIAS_START_NS(T_BIAS_START_NS), .TAU_BIAS_NS(TAU_BIAS_NS),
    .I_ACTIVE_UA(I_ACTIVE_UA)
  ) dut (.*);

  // Rising edges at every multiple of the period, as in the benches
  initial forever begin
    clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
    #(PERIOD_NS / 2);
  end

  // Read one bit in the cycle that starts now, as the delay bench does
  task automatic read_bit(input logic expected, input logic measured);
    real start;
    start = $realtime;
    #0.05 pch = 1'b1;
    #0.45 begin
      bl  = expected ? VDD_V : VDD_V - SPLIT_V;
      blb = expected ? VDD_V - SPLIT_V : VDD_V;
    end
    #1.5 pch = 1'b0;
    #(start + SAE_AT_NS - $realtime);
    sae = 1'b1;
    sae_at = $realtime;
    fork
      begin
        @(dout);
        if (measured) delay_ns[expected] = $realtime - sae_at;
      end
      #(SAE_OFF_NS - SAE_AT_NS);
    join_any
    disable fork;
    sae = 1'b0;
    if (dout !== expected) begin
      $display("FAIL read of %0d at %0.3f ns gave DOUT %b", expected, sae_at, dout);
      failures++;
      if (measured) delay_ns[expected] = 1000.0;
    end
    #(start + PERIOD_NS - $realtime);
  endtask

  // Wake one cycle after the start, prime with a 0, then read 1 and 0
  initial begin
    delay_ns[0] = 1000.0;
    delay_ns[1] = 1000.0;
    #(PERIOD_NS + 0.2) pd = 1'b0;
    #(PERIOD_NS - 0.2);
    read_bit(1'b0, 1'b0);
    read_bit(1'b1, 1'b1);
    read_bit(1'b0, 1'b1);
    $display("model_rise_ns = %0.4f", delay_ns[1]);
    $display("model_fall_ns = %0.4f", delay_ns[0]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
