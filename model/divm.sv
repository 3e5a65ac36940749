`timescale 1ps/1fs
// Divide-by-M (M = 12 + m) with the counter clock at its input over 4.
module divm_model (
    input  logic       strobe,
    input  real        step_s,
    input  logic       sel,
    input  logic [2:0] m,
    input  logic       div_rst,
    input  real        check_frequency_hz,
    input  real        divider_frequency_hz,
    output logic       fb,
    output logic       cnt_clk,
    output real        input_cycles
);
  import model_settings::*;

  // PARAMETERS
  // fb's first rising edge comes on the first_count-th input edge after the release, and every edge delay_ps
  // after its input edge, as the block deck measures them
  real first_count[5];
  real delay_ps;

  // STATE
  real input_hz = 0.0;
  real step_time;
  real release_edge = 0.0;
  real origin;
  real end_cycles;
  real ratio;
  real first;
  real last;
  int  violations = 0;

  initial begin
    for (int k = 0; k < 5; k++) first_count[k] = setting($sformatf("divm_first_m%0d", k), 12.0 + k);
    delay_ps = setting("divm_delay_ps", 145.0);
    fb = 1'b0;
    cnt_clk = 1'b0;
    input_cycles = 0.0;
    step_time = 0.0;
  end

  // The release counts input edges from the first whole input cycle after it
  always @(negedge div_rst) release_edge = $ceil(input_cycles + input_hz * ($realtime - step_time) * 1e-12);
  always @(posedge div_rst) fb = 1'b0;

  // STEP
  always @(posedge strobe) begin
    assert ((^{sel, m, div_rst} !== 1'bx) && m <= 3'd4) else begin
      violations++;
      $error("divm: m %0d outside 0 to 4, or an unknown control", m);
    end

    input_cycles = input_cycles + input_hz * step_s;
    step_time = $realtime;
    input_hz = sel ? check_frequency_hz : divider_frequency_hz;
    end_cycles = input_cycles + input_hz * step_s;
    ratio = 12.0 + m;

    // Counter clock edges: a half period is two input cycles
    if (input_hz > 0.0) begin
      first = $floor(input_cycles / 2.0) + 1.0;
      last = $floor(end_cycles / 2.0);
      for (real crossing = first; crossing <= last; crossing = crossing + 1.0)
        cnt_clk <= #((2.0 * crossing - input_cycles) / input_hz * 1e12) (int'(crossing) % 2 != 0);
    end

    // Feedback edges: rising at the first count, then every M input cycles
    if (input_hz > 0.0 && !div_rst) begin
      origin = release_edge + first_count[m] - 1.0 - ratio;
      first = $floor(2.0 * (input_cycles - origin) / ratio) + 1.0;
      last = $floor(2.0 * (end_cycles - origin) / ratio);
      for (real crossing = first; crossing <= last; crossing = crossing + 1.0)
        fb <= #((origin + crossing * ratio / 2.0 - input_cycles) / input_hz * 1e12 + delay_ps)
              (crossing >= 2.0 && int'(crossing) % 2 == 0);
    end
  end

endmodule
