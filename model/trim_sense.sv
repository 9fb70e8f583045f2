// The macro's sense outputs as the trim engine sees them, real-number
`timescale 1ns / 1ps

module trim_sense #(
    parameter real TAU_NS = 4000.0,
    parameter real CARRIER_NS = 1600.0,
    parameter real PHASE_NS = 0.0
) (
    input  logic [5:0] trim,
    input  real        offset_v,
    input  real        step_v,
    input  real        vdd,
    output logic       sensp,
    output logic       sensm
);

    real start_v = 0.0, target_v = 0.0, changed_ns = 0.0;

    function automatic real offset_at(input real time_ns);
        return target_v + (start_v - target_v) * $exp(-(time_ns - changed_ns) / TAU_NS);
    endfunction

    function automatic real duty_at(input real time_ns);
        return 0.5 + offset_at(time_ns) / (2.0 * vdd);
    endfunction

    // offset settles to each new code
    task automatic retarget;
        start_v = offset_at($realtime);
        changed_ns = $realtime;
        target_v = offset_v + ($itor(trim) - 32.0) * step_v;
    endtask

    initial begin
        retarget();
        start_v = target_v;
    end
    always @(trim or offset_v or step_v) retarget();

    // Edge where the triangle meets the duty, by Newton from the duty at the half's start.
    // The settling is slow against a carrier period, so three steps land well within 1 ps.
    function automatic real crossing(input real base_ns, input bit rising);
        real edge_ns, slope, error, change;
        edge_ns = rising ? base_ns + duty_at(base_ns) * CARRIER_NS / 2.0
                         : base_ns + CARRIER_NS * (1.0 - duty_at(base_ns + CARRIER_NS / 2.0) / 2.0);
        repeat (3) begin
            error = (rising ? 2.0 * (edge_ns - base_ns) / CARRIER_NS
                            : 2.0 - 2.0 * (edge_ns - base_ns) / CARRIER_NS) - duty_at(edge_ns);
            change = (offset_at(edge_ns) - target_v) / (TAU_NS * 2.0 * vdd);
            slope = (rising ? 2.0 : -2.0) / CARRIER_NS + change;
            edge_ns = edge_ns - error / slope;
        end
        return edge_ns;
    endfunction

    // natural-sampling PWM, P high while the triangle is under the duty, M its complement
    real base_ns, edge_ns;
    initial begin
        sensp = 1'b1;
        sensm = 1'b0;
        base_ns = PHASE_NS;
        #(base_ns);
        forever begin
            edge_ns = crossing(base_ns, 1'b1);
            #(edge_ns - $realtime);
            sensp = 1'b0;
            sensm = 1'b1;

            edge_ns = crossing(base_ns, 1'b0);
            #(edge_ns - $realtime);
            sensp = 1'b1;
            sensm = 1'b0;

            base_ns = base_ns + CARRIER_NS;
        end
    end

endmodule
