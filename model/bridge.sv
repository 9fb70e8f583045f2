// H-bridge: switch resistance, dead time with the outputs past their rails, VDDP as a real input
module bridge (
    input  logic strobe,
    input  real  step_start,
    input  real  step_s,
    input  real  vddp,
    input  real  current,
    input  logic drive_a,
    input  real  drive_time,
    input  logic decision,
    input  real  mark,
    output real  mean,
    output real  to_mark,
    output logic outp_high,
    output int   output_edge,
    output logic done
);
  import model_params::*;

  real ron_high, ron_low, diode, delay, dead_time;
  real off_time, on_time, step_stop, moment, level, previous_level, total, marked, stop;
  real boundaries[4];
  logic state_a, next_a;
  int count;

  // output difference in a phase: 0 both off, 1 A on, 2 B on
  function automatic real output_level(input int phase);
    if (phase == 1) return vddp - current * (ron_high + ron_low);
    if (phase == 2) return -vddp - current * (ron_high + ron_low);
    // in the dead time the load current holds each output past its rail by the dead-time step
    return current > 0.0 ? -vddp - 2.0 * diode : vddp + 2.0 * diode;
  endfunction

  function automatic int phase_at(input real moment);
    if (moment < off_time) return state_a ? 1 : 2;
    if (moment < on_time) return 0;
    return next_a ? 1 : 2;
  endfunction

  initial begin
    ron_high = get("ron_high_ohm");
    ron_low = get("ron_low_ohm");
    diode = get("diode_v");
    delay = get("bridge_delay_s");
    dead_time = get("dead_time_s");
    state_a = 1;
    next_a = 1;
    off_time = 1.0e9;
    on_time = 1.0e9;
    previous_level = 1.0;
    outp_high = 1;
    done = 0;
  end

  // a new decision takes over from the state that the outputs hold now
  always @(decision) begin
    if (on_time <= drive_time + delay) state_a = next_a;
    next_a = drive_a;
    off_time = drive_time + delay;
    on_time = off_time + dead_time;
  end

  always @(strobe) begin
    step_stop = step_start + step_s;
    count = 0;
    boundaries[count++] = step_start;
    if (off_time > step_start && off_time < step_stop) boundaries[count++] = off_time;
    if (on_time > step_start && on_time < step_stop) boundaries[count++] = on_time;
    boundaries[count] = step_stop;

    // integral over the pieces, up to the mark as well
    total = 0.0;
    marked = 0.0;
    output_edge = 0;
    for (int piece = 0; piece < count; piece++) begin
      level = output_level(phase_at(boundaries[piece]));
      total += level * (boundaries[piece + 1] - boundaries[piece]);
      if (mark > boundaries[piece]) begin
        stop = mark < boundaries[piece + 1] ? mark : boundaries[piece + 1];
        marked += level * (stop - boundaries[piece]);
      end
      if (level > 0.0 && previous_level <= 0.0) output_edge = 1;
      if (level <= 0.0 && previous_level > 0.0) output_edge = -1;
      previous_level = level;
    end
    mean = total / step_s;
    to_mark = marked;
    outp_high = previous_level > 0.0;
    if (on_time <= step_stop) state_a = next_a;
    done = ~done;
  end

endmodule
