// Model sense delay and wake-up at a 60 mV split

`timescale 1ns / 1ps

module model_check_tb #(
  parameter real VDD_V           = 1.80,
  parameter real SPLIT_V         = 0.060,
  parameter real GAIN            = 3.28,
  parameter real TAU_PRE_NS      = 0.56,
  parameter real T0_NS           = 0.366,
  parameter real TAU_REGEN_NS    = 0.128,
  parameter real V_SAT_V         = 0.121,
  parameter real T_CTRL_NS       = 0.093,
  parameter real T_OUT_RISE_NS   = 0.171,
  parameter real T_OUT_FALL_NS   = 0.249,
  parameter real T_RELEASE_NS    = 0.37,
  parameter real T_BIAS_START_NS = 1.70,
  parameter real TAU_BIAS_NS     = 1.20,
  parameter real BIAS_EXCESS     = 1.33,
  parameter real TAU_EXCESS_NS   = 4.46,
  parameter real I_ACTIVE_UA     = 65.6
);

  localparam real PERIOD_NS = 10.0;
  localparam real PD_FALL_NS = 1.0;
  localparam real PCH_ON_NS = 0.05;
  localparam real PCH_OFF_NS = 2.0;
  localparam real SPLIT_AT_NS = 2.5;
  localparam real SAE_AT_NS = 6.0;
  localparam real SAE_OFF_NS = 9.5;
  localparam real FAILING_NS = 1000.0;

  logic clk;
  logic pd = 1'b1;
  logic pch = 1'b0;
  logic sae = 1'b0;
  real  bl = VDD_V;
  real  blb = VDD_V;
  logic dout, ready, precharge;
  real  idd_a;
  real  released_at;
  real  sae_at;
  real  delay_ns [2];
  real  wake_ns = FAILING_NS;
  int   failures = 0;

  sa_model #(
    .GAIN(GAIN), .TAU_PRE_NS(TAU_PRE_NS), .T0_NS(T0_NS), .TAU_REGEN_NS(TAU_REGEN_NS), .V_SAT_V(V_SAT_V),
    .T_CTRL_NS(T_CTRL_NS), .T_OUT_RISE_NS(T_OUT_RISE_NS), .T_OUT_FALL_NS(T_OUT_FALL_NS),
    .T_RELEASE_NS(T_RELEASE_NS), .T_BIAS_START_NS(T_BIAS_START_NS), .TAU_BIAS_NS(TAU_BIAS_NS),
    .BIAS_EXCESS(BIAS_EXCESS), .TAU_EXCESS_NS(TAU_EXCESS_NS),
    .I_ACTIVE_UA(I_ACTIVE_UA)
  ) dut (.*);

  // Rising edges at every multiple of the period, as in the benches
  initial forever begin
    clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
    #(PERIOD_NS / 2);
  end

  // Read one bit in the cycle that starts now, with the delay bench's timing
  task automatic read_bit(input logic expected, input logic release_cycle);
    real start;
    start = $realtime;
    if (release_cycle) fork
      begin
        #(PD_FALL_NS) pd = 1'b0;
        released_at = $realtime;
      end
    join_none
    #(PCH_ON_NS) pch = 1'b1;
    #(start + PCH_OFF_NS - $realtime) pch = 1'b0;
    #(start + SPLIT_AT_NS - $realtime);
    bl  = expected ? VDD_V : VDD_V - SPLIT_V;
    blb = expected ? VDD_V - SPLIT_V : VDD_V;
    #(start + SAE_AT_NS - $realtime);
    sae = 1'b1;
    sae_at = $realtime;
    delay_ns[expected] = FAILING_NS;
    fork
      begin
        @(dout);
        delay_ns[expected] = $realtime - sae_at;
        if (release_cycle) wake_ns = $realtime - released_at;
      end
      #(SAE_OFF_NS - SAE_AT_NS);
    join_any
    disable fork;
    sae = 1'b0;
    if (dout !== expected) begin
      $display("FAIL read of %0d at %0.3f ns gave DOUT %b", expected, sae_at, dout);
      failures++;
      delay_ns[expected] = FAILING_NS;
      if (release_cycle) wake_ns = FAILING_NS;
    end
    #(start + PERIOD_NS - $realtime);
  endtask

  // Hold power-down for a cycle, read a 1 in the release cycle, then a 0
  initial begin
    #(PERIOD_NS);
    read_bit(1'b1, 1'b1);
    read_bit(1'b0, 1'b0);
    $display("model_rise_ns = %0.4f", delay_ns[1]);
    $display("model_fall_ns = %0.4f", delay_ns[0]);
    $display("model_wake_ns = %0.4f", wake_ns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
