// Load: 100 uH per side with its parallel loss, 80 nF and 36 ohm across, 0.1 ohm pins
module lc_load (
    input  logic strobe,
    input  real  step_s,
    input  real  bridge_mean,
    output real  current
);
  import model_params::*;

  real inductance, parallel, capacitance, load, pin;
  real inductor_current, capacitor_voltage, inductor_voltage;

  initial begin
    inductance = get("l_h");
    parallel = get("rpar_ohm");
    capacitance = get("cload_f");
    load = get("rload_ohm");
    pin = get("rpin_ohm");
    inductor_current = 0.0;
    capacitor_voltage = 0.0;
    current = 0.0;
  end

  // one loop through both pins and both inductors, stepped semi-implicitly
  always @(strobe) begin
    inductor_voltage = (bridge_mean - capacitor_voltage - 2.0 * pin * inductor_current) / (1.0 + pin / parallel);
    inductor_current += step_s * inductor_voltage / (2.0 * inductance);
    current = inductor_current + inductor_voltage / (2.0 * parallel);
    capacitor_voltage += step_s * (current - capacitor_voltage / load) / capacitance;
  end

endmodule
