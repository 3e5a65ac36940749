`timescale 1ps/1fs
// Phase-frequency detector with a reset delay and the lock flag lk.
module pfd_model (
    input  logic en,
    input  logic reference,
    input  logic fb,
    output logic up,
    output logic dn,
    output logic lk,
    output real  error_ps,
    output int   comparisons
);
  import model_settings::*;

  // PARAMETERS
  real reset_delay_ps;
  real window_ps;
  int  violations = 0;

  initial begin
    reset_delay_ps = setting("pfd_reset_delay_ps", 40.0);
    window_ps = setting("pfd_window_ps", 250.0);
    up = 1'b0;
    dn = 1'b0;
    lk = 1'b0;
    error_ps = 0.0;
    comparisons = 0;
  end

  // EDGES
  real up_time;
  real dn_time;
  logic dn_late = 1'b0;

  task automatic compare();
    error_ps = dn_time - up_time;
    comparisons++;
    up <= #(reset_delay_ps) 1'b0;
    dn <= #(reset_delay_ps) 1'b0;
  endtask

  always @(posedge reference) begin
    assert ((^en !== 1'bx) && window_ps > reset_delay_ps) else begin
      violations++;
      $error("pfd: unknown enable or a window inside the reset delay");
    end
    if (en && !up) begin
      up = 1'b1;
      up_time = $realtime;
      if (dn) compare();
    end
  end

  always @(posedge fb)
    if (en && !dn) begin
      dn = 1'b1;
      dn_time = $realtime;
      if (up) compare();
    end

  always @(negedge en) begin
    up = 1'b0;
    dn = 1'b0;
    lk = 1'b0;
    dn_late = 1'b0;
  end

  // LOCK FLAG
  // up still high a window after the reference means fb lags; dn still high a window after fb means it leads.
  always @(posedge reference)
    if (en) begin
      #(window_ps);
      lk = en && !up && !dn_late;
      dn_late = 1'b0;
    end

  always @(posedge fb)
    if (en) begin
      #(window_ps);
      if (dn) dn_late = 1'b1;
    end

endmodule
