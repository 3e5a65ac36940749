`timescale 1ps/1fs
// Check divider: divide-by-2 of the VCO sampled on the divider's i and q, with sticky change flags.
module chkdiv_model (
    input  logic       strobe,
    input  real        step_s,
    input  logic       en,
    input  logic       coh_clr,
    input  real        vco_frequency_hz,
    input  real        divider_phase,
    output real        frequency_hz,
    output real        phase,
    output logic [1:0] coh,
    output logic [1:0] sample
);
  import model_settings::*;

  // PARAMETERS
  real sampling_offset;
  real aperture[2];
  int  violations = 0;

  initial begin
    sampling_offset = setting("chkdiv_offset", 0.13);
    aperture[0] = setting("chkdiv_aperture_i", 0.01);
    aperture[1] = setting("chkdiv_aperture_q", 0.01);
    frequency_hz = 0.0;
    phase = 0.0;
    coh = 2'b00;
    sample = 2'b00;
  end

  // STEP
  real  relative;
  real  half_cycles;
  real  nearest;
  int   slot[2];
  logic sampling = 1'b0;

  always @(posedge strobe) begin
    assert (^{en, coh_clr} !== 1'bx) else begin
      violations++;
      $error("chkdiv: unknown enable or clear");
    end
    assert (aperture[0] >= 0.0 && aperture[1] >= 0.0) else begin
      violations++;
      $error("chkdiv: negative aperture");
    end

    phase = phase + frequency_hz * step_s;
    frequency_hz = en ? vco_frequency_hz / 2.0 : 0.0;

    // The q sampler sits a quarter of a divider cycle after the i sampler
    relative = phase - divider_phase;
    for (int bit_index = 0; bit_index < 2; bit_index++) begin
      half_cycles = 2.0 * (relative + sampling_offset + 0.25 * bit_index);
      nearest = $floor(half_cycles + 0.5);
      sample[bit_index] = (int'($floor(half_cycles)) % 2 != 0);
      if (coh_clr) begin
        coh[bit_index] = 1'b0;
      end else if (en) begin
        if (sampling && int'($floor(half_cycles)) != slot[bit_index]) coh[bit_index] = 1'b1;
        // A sample inside the aperture is random, and over a window it changes
        if ($abs(half_cycles - nearest) < 2.0 * aperture[bit_index]) coh[bit_index] = 1'b1;
      end
      slot[bit_index] = int'($floor(half_cycles));
    end
    sampling = en && !coh_clr;
  end

endmodule
