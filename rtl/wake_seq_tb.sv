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
  int rises = 0;
  int falls = 0;
  realtime rise_time[1:7];
  realtime fall_time;

  // Run designs that wait 0 to 3 cycles, indexed by their count
  wake_seq                    dut_zero  (.clk, .rst_n, .ready(ready[0]), .pch_hold(pch_hold[0]));
  wake_seq #(.WAKE_CYCLES(1)) dut_one   (.clk, .rst_n, .ready(ready[1]), .pch_hold(pch_hold[1]));
  wake_seq #(.WAKE_CYCLES(2)) dut_two   (.clk, .rst_n, .ready(ready[2]), .pch_hold(pch_hold[2]));
  wake_seq #(.WAKE_CYCLES(3)) dut_three (.clk, .rst_n, .ready(ready[3]), .pch_hold(pch_hold[3]));

  // Make a 100 MHz clock with rising edges at 5 ns past every 10 ns
  always #5 clk = clock_on ? ~clk : 1'b0;

  // Count clock edges since the last reset release
  always @(negedge rst_n) begin
    rises = 0;
    falls = 0;
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      rises = rises + 1;
      if (rises < 8) rise_time[rises] = $realtime;
    end
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      falls = falls + 1;
      if (falls == 1) fall_time = $realtime;
    end
  end

  // Give each design its expected outputs
  // WAKE_CYCLES of 0 raises ready at the first falling edge after release and never
  // holds precharge. A count of N raises ready at the N-th rising edge and holds
  // precharge until then.
  function automatic logic expected_ready(input int count);
    if (rst_n !== 1'b1) return 1'b0;
    if (count == 0) return falls >= 1;
    return rises >= count;
  endfunction

  function automatic logic expected_hold(input int count);
    if (count == 0) return 1'b0;
    return !expected_ready(count);
  endfunction

  function automatic realtime expected_rise(input int count);
    if (count == 0) return fall_time;
    return rise_time[count];
  endfunction

  // Compare every design with the edge counts between edges
  // Samples fall halfway between whole nanoseconds and every stimulus on a
  // whole nanosecond, so no sample races a change. $isunknown is applied to
  // single bits because Icarus returns 1 for a concatenation of bits picked by
  // a loop index.
  initial begin
    #0.5;
    forever begin
      if (checking) begin
        for (int i = 0; i < Designs; i++) begin
          checks++;
          if ($isunknown(ready[i]) || $isunknown(pch_hold[i])) begin
            failures++;
            $display("FAIL %0.1f ns: WAKE_CYCLES=%0d output unknown (ready=%b pch_hold=%b)",
                     $realtime, i, ready[i], pch_hold[i]);
          end else if (ready[i] !== expected_ready(i) || pch_hold[i] !== expected_hold(i)) begin
            failures++;
            $display("FAIL %0.1f ns: WAKE_CYCLES=%0d ready=%b pch_hold=%b, expected %b %b after %0d rising and %0d falling edges",
                     $realtime, i, ready[i], pch_hold[i], expected_ready(i), expected_hold(i), rises, falls);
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
        if (rise != expected_rise(i)) begin
          failures++;
          $display("FAIL: WAKE_CYCLES=%0d ready rose at %0.3f ns, expected %0.3f ns", i, rise, expected_rise(i));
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

    #30 rst_n = 1'b0;
    $display("reset at 377 ns, as power-down enters");
    #10 rst_n = 1'b1;
    $display("release at 387 ns, 2 ns after a rising edge, as in a wake-up");

    #60;
    $display("%0d checks run", checks);
    if (failures > 0) $fatal(0);
    $finish;
  end

  // Print the result last
  final $display("failures = %0d", failures);

endmodule
