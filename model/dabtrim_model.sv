// dabtrim top level, wired as the transistor top level
module dabtrim_model (
    input  logic tick,
    input  real  step_start,
    input  real  step_s,
    input  real  period_s,
    input  real  vdda,
    input  real  vddp,
    input  logic din,
    input  int   stream_edge,
    input  logic sqw,
    input  real  sqw_edge,
    input  real  mark,
    output real  bridge_mean,
    output real  level
);
  real vdac, vint, vcar_start, vcar_kink, vcar_end, drive_time, to_mark, current;
  logic drive_a, decision, outp_high, bridge_done, level_done, integrator_done, carrier_done;
  int bridge_edge;

  // bridge first: its edges come from decisions of earlier steps
  bridge xbridge (.strobe(tick), .step_start(step_start), .step_s(step_s), .vddp(vddp),
                  .current(current), .drive_a(drive_a), .drive_time(drive_time), .decision(decision),
                  .mark(mark), .mean(bridge_mean), .to_mark(to_mark), .outp_high(outp_high),
                  .output_edge(bridge_edge), .done(bridge_done));

  lc_load xload (.strobe(bridge_done), .step_s(step_s), .bridge_mean(bridge_mean), .current(current));

  period_average xlevel (.strobe(bridge_done), .step_s(step_s), .period_s(period_s), .mark(mark),
                         .mean(bridge_mean), .to_mark(to_mark), .level(level), .done(level_done));

  input_dac xdac (.din(din), .vdac(vdac));

  first_integrator xint (.strobe(level_done), .step_s(step_s), .vdac(vdac), .bridge_mean(bridge_mean),
                         .din(din), .outp_high(outp_high), .stream_edge(stream_edge),
                         .bridge_edge(bridge_edge), .level(level), .vout(vint), .done(integrator_done));

  carrier_integrator xcar (.strobe(integrator_done), .step_s(step_s), .vdd(vdda), .sqw(sqw),
                           .sqw_edge(sqw_edge), .vin(vint), .vstart(vcar_start), .vkink(vcar_kink),
                           .vend(vcar_end), .done(carrier_done));

  comparator xcmp (.strobe(carrier_done), .step_start(step_start), .step_s(step_s), .sqw_edge(sqw_edge),
                   .vstart(vcar_start), .vkink(vcar_kink), .vend(vcar_end), .drive_a(drive_a),
                   .drive_time(drive_time), .decision(decision));

endmodule
