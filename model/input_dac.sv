// 1-bit resistive input DAC: differential drive of the two Rin
module input_dac (
    input  logic din,
    output real  vdac
);
  import model_params::*;

  real high, low;

  initial begin
    high = get("dac_high_v");
    low = get("dac_low_v");
  end

  always @(din) vdac = din ? high - low : low - high;

endmodule
