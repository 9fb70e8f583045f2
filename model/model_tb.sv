// Model testbench: stream bits from a file, bridge averages per stream bit and per carrier period to files
`timescale 1ns / 1ps

module model_tb;
  import model_params::*;

  localparam real CLOCK_HZ = 20.48e6;
  localparam real PERIOD_S = 1.0 / 625.0e3;

  real stop_s, step_s, step_start, vdda, vddp, sqw_edge, mark, bridge_sum, supply_time[2], supply_value[2];
  real quarter, phase, next_mark;
  logic tick, din, sqw;
  int steps_per_bit, stream_edge, bits_file, supply_file, record_file, periods_file, character, bits_read;
  longint step, steps, marks;
  string bits_path, supply_path, record_path, periods_path;
  real bridge_mean, level;

  dabtrim_model xdut (.tick(tick), .step_start(step_start), .step_s(step_s), .period_s(PERIOD_S),
                      .vdda(vdda), .vddp(vddp), .din(din), .stream_edge(stream_edge), .sqw(sqw),
                      .sqw_edge(sqw_edge), .mark(mark), .bridge_mean(bridge_mean), .level(level));

  // square-wave level at a moment: high for the first quarter period, as in the transistor benches
  function automatic logic sqw_at(input real moment);
    phase = (moment + PERIOD_S / 4.0) / PERIOD_S;
    return (phase - $floor(phase)) < 0.5;
  endfunction

  // VDDP from a time-value table, linear between its points
  task automatic supply_at(input real moment);
    while (supply_file != 0 && moment > supply_time[1]) begin
      supply_time[0] = supply_time[1];
      supply_value[0] = supply_value[1];
      if ($fscanf(supply_file, "%f %f", supply_time[1], supply_value[1]) != 2) begin
        supply_time[1] = 1.0e9;
        supply_value[1] = supply_value[0];
      end
    end
    if (supply_file != 0)
      vddp = supply_value[0] + (supply_value[1] - supply_value[0]) * (moment - supply_time[0])
             / (supply_time[1] - supply_time[0]);
  endtask

  initial begin
    stop_s = get("stop_s");
    steps_per_bit = $rtoi(get("steps_per_bit"));
    vdda = get("vdd_v");
    vddp = vdda;
    step_s = 1.0 / CLOCK_HZ / steps_per_bit;
    if (get("cmp_delay_s") + get("bridge_delay_s") < step_s)
      $fatal(1, "error: the step of %g s is longer than the comparator and bridge delays", step_s);
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "error: no +bits file");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "error: no +record file");
    if (!$value$plusargs("periods=%s", periods_path)) $fatal(1, "error: no +periods file");
    bits_file = $fopen(bits_path, "r");
    if (bits_file == 0) $fatal(1, "error: cannot read %s", bits_path);
    supply_file = 0;
    if ($value$plusargs("supply=%s", supply_path)) begin
      supply_file = $fopen(supply_path, "r");
      if (supply_file == 0 || $fscanf(supply_file, "%f %f", supply_time[1], supply_value[1]) != 2)
        $fatal(1, "error: cannot read %s", supply_path);
      supply_time[0] = supply_time[1] - 1.0;
      supply_value[0] = supply_value[1];
    end
    record_file = $fopen(record_path, "w");
    periods_file = $fopen(periods_path, "w");

    steps = longint'(stop_s * CLOCK_HZ) * steps_per_bit;
    din = 0;
    tick = 0;
    marks = 1;
    next_mark = PERIOD_S;
    bits_read = 0;
    bridge_sum = 0.0;

    for (step = 0; step < steps; step++) begin
      step_start = step * step_s;

      // stream bit at the start of every bit period
      stream_edge = 0;
      if (step % steps_per_bit == 0) begin
        character = $fgetc(bits_file);
        if (character != "0" && character != "1")
          $fatal(1, "error: the stream ends or is garbled after %0d bits", bits_read);
        bits_read++;
        if ((character == "1") != din) stream_edge = din ? -1 : 1;
        din = character == "1";
      end

      // square wave and its edge inside the step
      sqw = sqw_at(step_start);
      quarter = PERIOD_S / 2.0;
      sqw_edge = -1.0;
      if (sqw_at(step_start + step_s) != sqw) begin
        phase = $ceil((step_start + PERIOD_S / 4.0) / quarter) * quarter - PERIOD_S / 4.0;
        sqw_edge = (phase - step_start) / step_s;
        if (sqw_edge <= 0.0 || sqw_edge >= 1.0) sqw_edge = -1.0;
      end

      mark = -1.0;
      if (next_mark < step_start + step_s) begin
        mark = next_mark;
        marks++;
        next_mark = marks * PERIOD_S;
      end
      supply_at(step_start + step_s / 2.0);

      #0.5 tick = ~tick;
      #0.5;

      if (mark >= 0.0) $fwrite(periods_file, "%.6e %.9e\n", mark, level);
      bridge_sum += bridge_mean;
      if (step % steps_per_bit == steps_per_bit - 1) begin
        $fwrite(record_file, "%.9e\n", bridge_sum / steps_per_bit);
        bridge_sum = 0.0;
      end
    end
    $fclose(record_file);
    $fclose(periods_file);
    $display("model done: %0d steps of %g s", steps, step_s);
    $finish;
  end

endmodule
