// Comparator with input offset, delay and the drive state it decides
module comparator (
    input  logic strobe,
    input  real  step_start,
    input  real  step_s,
    input  real  sqw_edge,
    input  real  vstart,
    input  real  vkink,
    input  real  vend,
    output logic drive_a,
    output real  drive_time,
    output logic decision
);
  import model_params::*;

  real offset, delay, share, first, second, crossing;

  // first crossing of the decision level inside a linear piece, as a share of the piece
  function automatic real crossing_share(input real from, input real to, input logic towards_a);
    if (towards_a ? (from + offset < 0.0 && to + offset >= 0.0) : (from + offset >= 0.0 && to + offset < 0.0))
      return (-offset - from) / (to - from);
    return -1.0;
  endfunction

  initial begin
    offset = get("cmp_offset_v");
    delay = get("cmp_delay_s");
    drive_a = 1;
    drive_time = 0.0;
    decision = 0;
  end

  always @(strobe) begin
    share = sqw_edge < 0.0 ? 1.0 : sqw_edge;
    first = crossing_share(vstart, vkink, !drive_a);
    crossing = -1.0;
    if (first >= 0.0)
      crossing = first * share;
    else if (share < 1.0) begin
      second = crossing_share(vkink, vend, !drive_a);
      if (second >= 0.0) crossing = share + second * (1.0 - share);
    end
    if (crossing >= 0.0) begin
      drive_a = !drive_a;
      drive_time = step_start + crossing * step_s + delay;
      decision = ~decision;
    end
  end

endmodule
