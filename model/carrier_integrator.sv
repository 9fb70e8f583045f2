// Carrier integrator: SQW through Rtri into C2, with R2 parallel Cz from the first integrator
module carrier_integrator (
    input  logic strobe,
    input  real  step_s,
    input  real  vdd,
    input  logic sqw,
    input  real  sqw_edge,
    input  real  vin,
    output real  vstart,
    output real  vkink,
    output real  vend,
    output logic done
);
  import model_params::*;

  real r2, cz, c2, rtri, gain, gbw;
  real charge, vground, vin_start, share, drive_before, drive_after, vin_kink, kink_charge;

  // C2's charge less Cz's: both resistive currents integrate into it, and Cz adds its own
  // charge, so the first integrator's steps reach the carrier at once
  function automatic real carrier(input real total, input real input_voltage);
    return (total + cz * (input_voltage - vground)) / c2 - vground;
  endfunction

  initial begin
    r2 = get("r2_ohm");
    cz = get("cz_f");
    c2 = get("c2_f");
    rtri = get("rtri_ohm");
    gain = get("ota2_gain");
    gbw = get("ota2_gbw_hz");
    charge = 0.0;
    vground = 0.0;
    vin_start = 0.0;
    vend = 0.0;
    done = 0;
  end

  always @(strobe) begin
    vstart = vend;
    share = sqw_edge < 0.0 ? 1.0 : sqw_edge;
    drive_before = sqw ? vdd : -vdd;
    drive_after = sqw_edge < 0.0 ? drive_before : -drive_before;

    // up to the SQW edge
    vin_kink = vin_start + share * (vin - vin_start);
    kink_charge = charge + share * step_s * ((drive_before - vground) / rtri
                  + ((vin_start + vin_kink) / 2.0 - vground) / r2);
    vkink = carrier(kink_charge, vin_kink);

    // rest of the step
    charge = kink_charge + (1.0 - share) * step_s * ((drive_after - vground) / rtri
             + ((vin_kink + vin) / 2.0 - vground) / r2);
    vend = carrier(charge, vin);

    // OTA2 input for the next step, from its gain and the current it delivers through its bandwidth
    vground = vend / gain + (drive_after / rtri + vin / r2) / (c2 * 2.0 * 3.141592653589793 * gbw);
    vin_start = vin;
    done = ~done;
  end

endmodule
