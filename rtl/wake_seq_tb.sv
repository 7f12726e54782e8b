// Wake-up sequencer testbench

`timescale 1ns / 1ps

module wake_seq_tb;

  localparam int Designs = 4;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b1;
  logic checking = 1'b0;
  logic [Designs-1:0] ready;
  logic [Designs-1:0] pch_hold;

  int failures = 0;
  int checks = 0;
  int edges = 0;
  realtime edge_time[0:7];

  // Run designs that count 0 to 3 edges, indexed by their count
  wake_seq #(.WAKE_CYCLES(0)) dut_zero  (.clk, .rst_n, .ready(ready[0]), .pch_hold(pch_hold[0]));
  wake_seq                    dut_one   (.clk, .rst_n, .ready(ready[1]), .pch_hold(pch_hold[1]));
  wake_seq #(.WAKE_CYCLES(2)) dut_two   (.clk, .rst_n, .ready(ready[2]), .pch_hold(pch_hold[2]));
  wake_seq #(.WAKE_CYCLES(3)) dut_three (.clk, .rst_n, .ready(ready[3]), .pch_hold(pch_hold[3]));

  // Make a 100 MHz clock with rising edges at 5 ns past every 10 ns
  always #5 clk = clock_on ? ~clk : 1'b0;

  // Count rising edges since the last reset release
  always @(negedge rst_n) edges = 0;

  always @(posedge rst_n) edge_time[0] = $realtime;

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      edges = edges + 1;
      if (edges < 8) edge_time[edges] = $realtime;
    end
  end

  // Compare every design with the edge count between edges
  // Samples fall halfway between whole nanoseconds and every stimulus on a
  // whole nanosecond, so no sample races a change. $isunknown is applied to
  // single bits because Icarus returns 1 for a concatenation of bits picked by
  // a loop index.
  initial begin
    #0.5;
    forever begin
      if (checking) begin
        for (int i = 0; i < Designs; i++) begin
          logic expected;
          expected = (rst_n === 1'b1) && (edges >= i);
          checks++;
          if ($isunknown(ready[i]) || $isunknown(pch_hold[i])) begin
            failures++;
            $display("FAIL %0.1f ns: WAKE_CYCLES=%0d output unknown (ready=%b pch_hold=%b)",
                     $realtime, i, ready[i], pch_hold[i]);
          end else if (ready[i] !== expected || pch_hold[i] !== !expected) begin
            failures++;
            $display("FAIL %0.1f ns: WAKE_CYCLES=%0d ready=%b pch_hold=%b, expected ready=%b after %0d edges",
                     $realtime, i, ready[i], pch_hold[i], expected, edges);
          end
        end
      end
      #1;
    end
  end

  // Time every rise of ready against the edge that should cause it
  for (genvar i = 0; i < Designs; i++) begin : rise_timing
    always @(posedge ready[i]) begin
      realtime rise;
      rise = $realtime;
      #0.2;
      if (checking) begin
        checks++;
        if (rise != edge_time[i]) begin
          failures++;
          $display("FAIL: WAKE_CYCLES=%0d ready rose at %0.3f ns, expected %0.3f ns", i, rise, edge_time[i]);
        end else begin
          $display("  WAKE_CYCLES=%0d ready rose at %0.1f ns", i, rise);
        end
      end
    end
  end

  // Apply the reset sequence
  initial begin
    $display("start with unknown state, clock running");
    #12 rst_n = 1'b0;
    checking = 1'b1;
    $display("reset at 12 ns, held over three rising edges");

    #36 rst_n = 1'b1;
    $display("release at 48 ns with clk high");

    #54 rst_n = 1'b0;
    $display("short reset at 102 ns with no clock edge inside it");
    #2 rst_n = 1'b1;
    $display("release at 104 ns, 1 ns before an edge");

    #5 rst_n = 1'b0;
    $display("reset at 109 ns in the middle of the count");
    #4 rst_n = 1'b1;
    $display("release at 113 ns with clk low");

    #14 rst_n = 1'b0;
    $display("reset at 127 ns after two counted edges");
    #4 rst_n = 1'b1;
    $display("release at 131 ns");

    #40 clock_on = 1'b0;
    #1 rst_n = 1'b0;
    $display("clock stopped at 171 ns, reset at 172 ns");
    #8 rst_n = 1'b1;
    $display("release at 180 ns with the clock still stopped");
    #21 clock_on = 1'b1;
    $display("clock restarted at 201 ns");

    #49 rst_n = 1'b0;
    $display("reset at 250 ns while clk is low");
    #23 rst_n = 1'b1;
    $display("release at 273 ns");

    #64 rst_n = 1'b0;
    $display("reset at 337 ns while clk is high");
    #10 rst_n = 1'b1;
    $display("release at 347 ns with clk high");

    #80;
    $display("%0d checks run", checks);
    if (failures > 0) $fatal(0);
    $finish;
  end

  // Print the result last
  final $display("failures = %0d", failures);

endmodule
