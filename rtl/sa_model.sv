// Sense path real-number model

`timescale 1ns / 1ps

// The defaults are the fit of model_check at tt, 1.80 V and 27 C, on the extracted core,
// and the power-down current of the standby bench at ff_hot. model_check passes the fit
// of its own corner in their place.
module sa_model #(
  // preamplifier
  parameter real GAIN            = 3.28,   // V/V, differential, at the read common mode
  parameter real TAU_PRE_NS      = 0.56,   // output pole with the StrongARM's inputs as load

  // StrongARM
  parameter real T0_NS           = 0.366,  // decision time with the input pair fully steered
  parameter real TAU_REGEN_NS    = 0.128,  // regeneration time constant
  parameter real V_SAT_V         = 0.121,  // input imbalance at which the latch pair steers fully

  // control path and output latch
  parameter real T_CTRL_NS       = 0.093,  // SAE pin to latch clock
  parameter real T_OUT_RISE_NS   = 0.171,  // set input falling to DOUT rising
  parameter real T_OUT_FALL_NS   = 0.249,  // reset input falling to DOUT falling, one more stage

  // release from power-down
  parameter real T_RELEASE_NS    = 0.37,   // PD fall to the sequencer's reset release
  parameter real T_BIAS_START_NS = 1.70,   // PD fall to the start of the preamplifier's tail current
  parameter real TAU_BIAS_NS     = 1.20,   // rise of the tail current from its start
  parameter real BIAS_EXCESS     = 1.33,   // tail current's excess over its settled value, as a fraction, at its start
  parameter real TAU_EXCESS_NS   = 4.46,   // decay of that excess
  parameter real I_ACTIVE_UA     = 65.6,   // VDD and IREF while awake, between reads
  parameter real I_PD_NA         = 1.14,   // power-down current at ff_hot

  parameter int  WAKE_CYCLES     = 0
) (
  input  logic clk,
  input  logic pd,
  input  logic pch,
  input  logic sae,
  input  real  bl,
  input  real  blb,
  output logic dout,
  output logic ready,
  output logic precharge,
  output real  idd_a
);

  // Metastability floor of the latch input, so that ln() stays finite
  localparam real V_FLOOR = 1.0e-6;

  logic seq_rst_n, seq_ready, seq_hold;
  logic rail_ready, rail_hold;
  logic latch_clock;
  real  released_at = 0.0;
  real  input_diff = 0.0;
  real  filtered_from = 0.0;
  real  filtered_since = 0.0;
  int unsigned cycle = 0;

  // Sequencer as its RTL, on the switched rail
  wake_seq #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
    .clk(clk), .rst_n(seq_rst_n), .ready(seq_ready), .pch_hold(seq_hold)
  );

  // Release the reset once the rail is up; take it at once in power-down
  assign #(T_RELEASE_NS, 0) seq_rst_n = ~pd;

  // Leave the sequencer's outputs undefined while its rail is off
  assign rail_ready = pd ? 1'bx : seq_ready;
  assign rail_hold  = pd ? 1'bx : seq_hold;

  // Isolate them with PD
  assign ready     = rail_ready & ~pd;
  assign precharge = (pch | rail_hold) & ~pd;

  // Clock the latch from SAE once the reset is released
  // READY is left out, so the read of the release cycle fires at SAE.
  assign #(T_CTRL_NS) latch_clock = sae & seq_rst_n & ~pd;

  // Supply current
  assign idd_a = pd ? I_PD_NA * 1.0e-9 : I_ACTIVE_UA * 1.0e-6;

  // Bias: the tail current starts late after PD falls, rises exponentially and carries an
  // excess that decays, b = (1 - exp(-x / tau_b)) (1 + e exp(-x / tau_e)) with x from its start
  always @(negedge pd) released_at = $realtime;

  function automatic real bias_fraction(input real now);
    real running;
    if (pd !== 1'b0) return 0.0;
    running = now - released_at - T_BIAS_START_NS;
    if (running <= 0.0) return 0.0;
    return (1.0 - $exp(-running / TAU_BIAS_NS)) * (1.0 + BIAS_EXCESS * $exp(-running / TAU_EXCESS_NS));
  endfunction

  // Preamplifier: one pole on the bitline difference, gain scaled by the bias
  function automatic real filtered(input real now);
    return input_diff + (filtered_from - input_diff) * $exp(-(now - filtered_since) / TAU_PRE_NS);
  endfunction

  always @(bl or blb) begin
    filtered_from  = filtered($realtime);
    filtered_since = $realtime;
    input_diff     = bl - blb;
  end

  function automatic real preamp_out(input real now);
    return GAIN * bias_fraction(now) * filtered(now);
  endfunction

  // StrongARM: regenerate from the steered imbalance up to full steering,
  // t = t0 + tau_r ln(v_sat / (v_sat tanh(|v| / v_sat)))
  function automatic real decision_ns(input real imbalance);
    real magnitude;
    magnitude = (imbalance < 0.0) ? -imbalance : imbalance;
    magnitude = V_SAT_V * $tanh(magnitude / V_SAT_V);
    if (magnitude < V_FLOOR) magnitude = V_FLOOR;
    return T0_NS + TAU_REGEN_NS * $ln(V_SAT_V / magnitude);
  endfunction

  // Decide on each latch clock; a reset before the decision cancels it
  always @(posedge latch_clock) begin
    cycle++;
    fork
      decide(cycle, preamp_out($realtime));
    join_none
  end

  always @(negedge latch_clock) cycle++;

  task automatic decide(input int unsigned id, input real imbalance);
    logic bit_value;
    bit_value = imbalance > 0.0;
    #(decision_ns(imbalance));
    if (id != cycle || pd !== 1'b0) return;
    #(bit_value ? T_OUT_RISE_NS : T_OUT_FALL_NS);
    if (pd === 1'b0) dout = bit_value;
  endtask

  // Output latch forced low in power-down
  initial dout = 1'b0;
  always @(posedge pd) dout = 1'b0;

endmodule
