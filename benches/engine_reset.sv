// Reset test of the trim engine: unknown inputs and state, then reset and known inputs
`timescale 1ns / 1ps

module engine_reset;

    localparam real HALF_CLOCK_NS = 1.0e3 / 20.48 / 2.0;
    localparam int CHECKED_CYCLES = 12000;

    logic clk = 1'b0, rst_n, start, host_din;
    logic [5:0] host_trim;
    logic sensp, sensm, din, busy, done;
    logic [5:0] trim;
    real offset_v = 2.0e-3, step_v = 1.3e-3, vdd = 1.2;

    trim_engine engine (.clk, .rst_n, .start, .host_din, .host_trim, .sensp, .sensm,
                        .din, .trim, .busy, .done);
    trim_sense macro (.trim, .offset_v, .step_v, .vdd, .sensp(), .sensm());

    longint unsigned edges = 0;
    initial forever begin
        edges++;
        #(edges * HALF_CLOCK_NS - $realtime);
        clk = !clk;
    end

    int unknown_outputs = 0, checked = 0;

    task automatic check_outputs;
        checked++;
        if ((^{din, trim, busy, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN at cycle %0d: din %b trim %b busy %b done %b", checked, din, trim, busy, done);
        end
    endtask

    initial begin
        // everything unknown for a while, sense lines included
        sensp = 1'bx;
        sensm = 1'bx;
        repeat (8) @(negedge clk);

        // reset with the inputs still unknown, then known inputs
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        start = 1'b0;
        host_din = 1'b0;
        host_trim = 6'd32;
        repeat (2) @(negedge clk);
        check_outputs();
        rst_n = 1'b1;

        // host stream, a search with the sense lines from the model, and a start mid-search
        for (int cycle = 0; cycle < CHECKED_CYCLES; cycle++) begin
            sensp = macro.sensp;
            sensm = macro.sensm;
            host_din = cycle[0] ^ cycle[3];
            start = (cycle == 100) || (cycle == 5000);
            @(negedge clk);
            check_outputs();
        end

        if (checked != CHECKED_CYCLES + 1)
            $fatal(1, "engine_reset checked %0d cycles", checked);
        $display("checked_cycles = %0d", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
