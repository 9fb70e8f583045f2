// Self-checking testbench of the trim engine around trim_sense
`timescale 1ns / 1ps

module engine_sim;

    localparam real HALF_CLOCK_NS = 1.0e3 / 20.48 / 2.0;
    localparam int SEARCH_LIMIT = 6 * (1024 + 8192 + 1) + 100;
    localparam int MAX_CASES = 64;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, host_din = 1'b0;
    logic [5:0] host_trim = 6'd32;
    logic sensp, sensm, din, busy, done;
    logic [5:0] trim;
    real offset_v = 0.0, step_v = 1.3e-3, vdd = 1.2;

    trim_engine engine (.clk, .rst_n, .start, .host_din, .host_trim, .sensp, .sensm,
                        .din, .trim, .busy, .done);
    // The stream clock and the carrier are locked (32.768 cycles a period), so the samples
    // repeat every 4096 cycles and the count moves in steps of 4. At this carrier phase the
    // steps sit evenly and the count is within 2 of the ideal one (and 1 ps edge rounding); where the two edges cross
    // the sample grid together the steps are 8 and the count can be 4 off.
    trim_sense #(.TAU_NS(4000.0), .PHASE_NS(200.48828125)) macro (.trim, .offset_v, .step_v, .vdd, .sensp, .sensm);

    // clock edges from absolute time, so that 1 ps rounding never accumulates
    longint unsigned edges = 0;
    initial forever begin
        edges++;
        #(edges * HALF_CLOCK_NS - $realtime);
        clk = !clk;
    end

    int failures = 0, trials = 0;
    real worst_count_error = 0.0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // the rule on the ideal count round(offset * 8192 / VDD)
    function automatic real ideal_count(input real offset, input real step, input real supply, input int code);
        return (offset + (code - 32) * step) * 8192.0 / supply;
    endfunction

    function automatic int expected_code(input real offset, input real step, input real supply);
        int code = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if ($floor(ideal_count(offset, step, supply, code | (1 << bit_index)) + 0.5) <= 4)
                code = code | (1 << bit_index);
        return code;
    endfunction

    // least distance of a trial's count from the decision at 4.5, over the trials of the search
    function automatic real decision_margin(input real offset, input real step, input real supply);
        int code = 0;
        real count, margin = 1.0e9;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            count = ideal_count(offset, step, supply, code | (1 << bit_index));
            margin = (count - 4.5 < 0.0) ? ((4.5 - count < margin) ? 4.5 - count : margin)
                                         : ((count - 4.5 < margin) ? count - 4.5 : margin);
            if ($floor(count + 0.5) <= 4)
                code = code | (1 << bit_index);
        end
        return margin;
    endfunction

    // one search, checked on every cycle while busy
    task automatic search_case(input real offset, input real step, input real supply);
        int expected, cycles;
        real margin;
        logic last_din;
        string label;

        offset_v = offset;
        step_v = step;
        vdd = supply;
        expected = expected_code(offset, step, supply);
        margin = decision_margin(offset, step, supply);
        label = $sformatf("offset %+.3f mV, step %.3f mV, VDD %.2f V", offset * 1e3, step * 1e3, supply);
        if (margin < 2.0)
            fail($sformatf("%s: only %.2f counts from a decision", label, margin));

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (!busy)
            fail($sformatf("%s: busy not asserted after start", label));
        last_din = din;
        cycles = 0;
        while (busy && cycles < SEARCH_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (busy && din === last_din)
                fail($sformatf("%s: DIN is not the idle stream at cycle %0d", label, cycles));
            last_din = din;
            if (busy && done)
                fail($sformatf("%s: done asserted while busy", label));
        end
        if (busy) begin
            fail($sformatf("%s: no end after %0d cycles", label, cycles));
            rst_n = 1'b0;
            @(negedge clk);
            rst_n = 1'b1;
            return;
        end
        if (!done)
            fail($sformatf("%s: done not asserted at the end", label));
        if (trim !== expected[5:0])
            fail($sformatf("%s: code %0d, expected %0d", label, trim, expected));

        // host stream passes again and the code holds
        repeat (16) begin
            host_din = $urandom(cycles) & 1;
            host_trim = ~host_trim;
            @(negedge clk);
            if (din !== host_din)
                fail($sformatf("%s: DIN does not follow the host after the search", label));
            if (trim !== expected[5:0])
                fail($sformatf("%s: code does not hold after the search", label));
            cycles++;
        end
    endtask

    real offsets[MAX_CASES], steps[MAX_CASES], supplies[MAX_CASES];
    int cases = 0;

    task automatic add_case(input real offset, input real step, input real supply);
        offsets[cases] = offset;
        steps[cases] = step;
        supplies[cases] = supply;
        cases++;
    endtask

    // Offset that leaves a count of residual at the given code
    function automatic real offset_for(input int code, input real residual, input real step, input real supply);
        return residual * supply / 8192.0 - (code - 32) * step;
    endfunction

    real step_list[5] = '{1.15e-3, 1.30e-3, 1.45e-3, 1.15e-3, 1.45e-3};
    real supply_list[5] = '{1.1, 1.2, 1.32, 1.32, 1.1};
    int code_list[3] = '{29, 36, 17};

    initial begin
        // Codes on both sides of a boundary: a count of 2.4 at a code keeps it and 6.6 drops
        // to the one below, and the span's ends come from offsets beyond it.
        for (int pair = 0; pair < 5; pair++) begin
            for (int index = 0; index < 3; index++) begin
                add_case(offset_for(code_list[(index + pair) % 3], 2.4, step_list[pair], supply_list[pair]),
                         step_list[pair], supply_list[pair]);
                add_case(offset_for(code_list[(index + pair) % 3], 6.6, step_list[pair], supply_list[pair]),
                         step_list[pair], supply_list[pair]);
            end
        end
        add_case(+60.0e-3, 1.30e-3, 1.2);
        add_case(-60.0e-3, 1.30e-3, 1.2);
        add_case(offset_for(1, 2.4, 1.15e-3, 1.32), 1.15e-3, 1.32);
        add_case(offset_for(62, 6.6, 1.45e-3, 1.1), 1.45e-3, 1.1);

        // reset, then the host's code before any search
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        host_trim = 6'd21;
        host_din = 1'b1;
        @(negedge clk);
        if (trim !== 6'd21 || din !== 1'b1 || busy !== 1'b0 || done !== 1'b0)
            fail("host code and stream do not pass before the first search");

        for (int index = 0; index < cases; index++)
            search_case(offsets[index], steps[index], supplies[index]);

        $display("cases = %0d", cases);
        $display("trials = %0d", trials);
        $display("worst_count_error = %.3f", worst_count_error);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // every trial's count within 2 of the ideal count
    always @(posedge clk) if (engine.state == engine.DECIDE) begin
        real error;
        error = engine.difference - ideal_count(offset_v, step_v, vdd, engine.code);
        error = (error < 0.0) ? -error : error;
        if (error > worst_count_error)
            worst_count_error = error;
        if (error > 2.05)
            fail($sformatf("code %0d counted %0d, ideal %.2f", engine.code, engine.difference,
                           ideal_count(offset_v, step_v, vdd, engine.code)));
        trials++;
    end

    // whole-run watchdog by cycle count
    initial begin
        repeat (80 * SEARCH_LIMIT) @(posedge clk);
        $fatal(1, "engine_sim ran past its cycle limit");
    end

endmodule
