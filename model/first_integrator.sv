// Assisted first integrator with OTA1 of finite gain and bandwidth and the virtual-ground error charges
module first_integrator (
    input  logic strobe,
    input  real  step_s,
    input  real  vdac,
    input  real  bridge_mean,
    input  logic din,
    input  logic outp_high,
    input  int   stream_edge,
    input  int   bridge_edge,
    input  real  level,
    output real  vout,
    output logic done
);
  import model_params::*;

  real rin, rfb, c1, gain, gbw;
  real levels[3];
  real charges[8][3];
  string kinds[8] = '{"qs_rise_outp_high", "qs_rise_outp_low", "qs_fall_outp_high", "qs_fall_outp_low",
                      "qb_rise_din_high", "qb_rise_din_low", "qb_fall_din_high", "qb_fall_din_low"};
  real conductance, loss, charge, vground, input_current;

  // piecewise-linear in the output level, held flat outside the measured levels
  function automatic real edge_charge(input int kind);
    if (level <= levels[0]) return charges[kind][0];
    if (level >= levels[2]) return charges[kind][2];
    if (level <= levels[1])
      return charges[kind][0] + (charges[kind][1] - charges[kind][0]) * (level - levels[0]) / (levels[1] - levels[0]);
    return charges[kind][1] + (charges[kind][2] - charges[kind][1]) * (level - levels[1]) / (levels[2] - levels[1]);
  endfunction

  initial begin
    rin = get("rin_ohm");
    rfb = get("rfb_ohm");
    c1 = get("c1_f");
    gain = get("ota1_gain");
    gbw = get("ota1_gbw_hz");
    for (int k = 0; k < 3; k++) begin
      levels[k] = get($sformatf("level_%0d_v", k));
      for (int kind = 0; kind < 8; kind++)
        charges[kind][k] = get($sformatf("%s_%0d_c", kinds[kind], k));
    end
    conductance = 1.0 / rin + 1.0 / rfb;
    // The assistants carry the switched currents, so OTA1 drives only the virtual-ground
    // current through the resistors and its bandwidth adds to its gain error.
    loss = 1.0 / (gain * (1.0 + conductance / (c1 * 2.0 * 3.141592653589793 * gbw)));
    charge = 0.0;
    vground = 0.0;
    vout = 0.0;
    done = 0;
  end

  always @(strobe) begin
    // charge on C1 from the resistors
    input_current = vdac / rin - bridge_mean / rfb - conductance * vground;
    charge = charge + step_s * input_current;

    // error charge per stream edge, by the bridge state
    if (stream_edge > 0)
      charge = charge - edge_charge(outp_high ? 0 : 1);
    else if (stream_edge < 0)
      charge = charge - edge_charge(outp_high ? 2 : 3);

    // error charge per bridge edge, by the stream state
    if (bridge_edge > 0)
      charge = charge - edge_charge(din ? 4 : 5);
    else if (bridge_edge < 0)
      charge = charge - edge_charge(din ? 6 : 7);

    vout = charge / c1 / (1.0 + loss);
    vground = vout * loss;
    done = ~done;
  end

endmodule
