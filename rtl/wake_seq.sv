// Wake-up sequencer

`timescale 1ns / 1ps

module wake_seq #(
  parameter int WAKE_CYCLES = 0
) (
  input  logic clk,
  input  logic rst_n,
  output logic ready,
  output logic pch_hold
);

  // Reject a negative count
  if (WAKE_CYCLES < 0) begin : negative_wake_cycles
    $error("wake_seq: WAKE_CYCLES must be 0 or more");
  end

  if (WAKE_CYCLES == 0) begin : release_cycle

    logic done;

    // Flag the falling edge after release
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) done <= 1'b0;
      else        done <= 1'b1;
    end

    // Hold no precharge
    // The reset can come free as late as 2.5 ns into the release cycle, and a hold
    // released from it would keep the pull-ups on into the word line.
    assign ready    = done;
    assign pch_hold = 1'b0;

  end else if (WAKE_CYCLES == 1) begin : one_edge

    logic done;

    // Flag the first edge after release
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) done <= 1'b0;
      else        done <= 1'b1;
    end

    assign ready    = done;
    assign pch_hold = ~done;

  end else begin : count_edges

    localparam int Width = $clog2(WAKE_CYCLES);
    localparam logic [Width-1:0] Last = Width'(WAKE_CYCLES - 1);

    logic [Width-1:0] count;
    logic done;

    // Count edges up to the last, then stop
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        count <= '0;
        done  <= 1'b0;
      end else if (!done) begin
        if (count == Last) done <= 1'b1;
        else               count <= count + 1'b1;
      end
    end

    // Drive both outputs from the registered flag so neither can glitch
    // while the counter bits change.
    assign ready    = done;
    assign pch_hold = ~done;

  end

endmodule
