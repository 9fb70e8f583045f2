// Parameter look-up for the real-number model
package model_params;

  function automatic real get(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "error: parameter %s is missing", name);
    return value;
  endfunction

endpackage
