// One search of the trim engine against trim_sense, set from plusargs
`timescale 1ns / 1ps

module engine_run;

    localparam real HALF_CLOCK_NS = 1.0e3 / 20.48 / 2.0;
    localparam int SEARCH_LIMIT = 6 * (1024 + 8192 + 1) + 100;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic sensp, sensm, din, busy, done;
    logic [5:0] trim;
    real offset_v, step_v, vdd;

    trim_engine engine (.clk, .rst_n, .start, .host_din(1'b0), .host_trim(6'd32), .sensp, .sensm,
                        .din, .trim, .busy, .done);
    // same carrier phase as engine_sim, where the count is within 2 of the ideal one
    trim_sense #(.TAU_NS(4000.0), .PHASE_NS(200.48828125)) macro (.trim, .offset_v, .step_v, .vdd, .sensp, .sensm);

    longint unsigned edges = 0;
    initial forever begin
        edges++;
        #(edges * HALF_CLOCK_NS - $realtime);
        clk = !clk;
    end

    initial begin
        if (!$value$plusargs("offset=%f", offset_v) || !$value$plusargs("step=%f", step_v)
                || !$value$plusargs("vdd=%f", vdd))
            $fatal(1, "engine_run needs +offset=, +step= and +vdd= (volts)");
        if (!(vdd > 0.5 && vdd < 2.0) || !(step_v > 0.0))
            $fatal(1, "engine_run: VDD %g V or step %g V is out of range", vdd, step_v);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int cycle = 0; busy; cycle++) begin
            if (cycle == SEARCH_LIMIT)
                $fatal(1, "engine_run: no end of the search after %0d cycles", cycle);
            @(negedge clk);
        end
        if (done !== 1'b1)
            $fatal(1, "engine_run: the search ended without done");
        $display("code = %0d", trim);
        $finish(0);
    end

endmodule
