`timescale 1ps/1fs
// Run-time settings of the real-number models.
package model_settings;

  // A plusarg NAME=VALUE overrides the nominal value, so a later run can feed fitted parameters.
  function automatic real setting(input string name, input real nominal);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return nominal;
  endfunction

endpackage
