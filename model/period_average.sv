// Bridge average over each whole carrier period, the output level for the charge look-up
module period_average (
    input  logic strobe,
    input  real  step_s,
    input  real  period_s,
    input  real  mark,
    input  real  mean,
    input  real  to_mark,
    output real  level,
    output logic done
);
  real sum;

  initial begin
    sum = 0.0;
    level = 0.0;
    done = 0;
  end

  always @(strobe) begin
    if (mark >= 0.0) begin
      level = (sum + to_mark) / period_s;
      sum = mean * step_s - to_mark;
    end else
      sum += mean * step_s;
    done = ~done;
  end

endmodule
