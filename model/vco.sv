`timescale 1ps/1fs
// Ring VCO: frequency from the band code and the control voltage.
module vco_model (
    input  logic        strobe,
    input  real         step_s,
    input  logic        en,
    input  logic [14:0] therm,
    input  real         vctrl,
    output real         curve_hz,
    output real         frequency_hz,
    output real         phase
);
  import model_settings::*;

  // PARAMETERS
  real vdd;
  real fastest_hz;
  real band_step;
  real gain;
  real curvature;
  real drift;
  real window_low;
  real window_high;
  real fit_margin;
  real restart_cycles;
  int  violations = 0;

  initial begin
    vdd = setting("vdd", 0.7);
    fastest_hz = setting("vco_fastest_ghz", 10.4) * 1e9;
    band_step = setting("vco_band_step", 0.06);
    gain = setting("vco_gain_per_v", 0.45);
    curvature = setting("vco_curvature_per_v2", 0.5);
    drift = setting("vco_drift", 0.0);
    window_low = setting("window_low_v", 0.15);
    window_high = vdd - setting("window_high_margin_v", 0.15);
    fit_margin = setting("vco_fit_margin_v", 0.1);
    restart_cycles = setting("vco_restart_cycles", 0.0);
    curve_hz = 0.0;
    frequency_hz = 0.0;
    phase = 0.0;
  end

  // STEP
  int  band;
  real offset;

  always @(posedge strobe) begin
    band = $countones(therm);

    // Input checks
    assert (^{en, therm} !== 1'bx) else begin
      violations++;
      $error("vco: unknown enable or band");
    end
    assert (therm == 15'((16'd1 << band) - 16'd1)) else begin
      violations++;
      $error("vco: therm %b is not a thermometer code", therm);
    end
    if (en) assert (vctrl >= window_low - fit_margin && vctrl <= window_high + fit_margin) else begin
      violations++;
      $error("vco: vctrl %.3f V outside the fitted range", vctrl);
    end

    // Frequency, then the phase at the end of the last step
    offset = vctrl - vdd / 2.0;
    curve_hz = fastest_hz * (1.0 + drift) / ((1.0 + band_step) ** band)
               * (1.0 + gain * offset + curvature * offset * offset);
    phase = phase + frequency_hz * step_s;

    // The ring starts from rest at each enable, so it keeps no phase through standby
    if (en && frequency_hz == 0.0) phase = phase + restart_cycles;
    frequency_hz = en ? curve_hz : 0.0;
  end

endmodule
