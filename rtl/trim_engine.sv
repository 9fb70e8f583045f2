// Offset trim engine of the dabtrim macro, in the 20.48 MHz stream clock domain.
//
// A pulse on start runs a binary search of TRIM, MSB first. For each bit the
// engine sets the trial code, waits 1024 cycles for the loop to settle, then
// counts the cycles with only SENSP high less those with only SENSM high over
// 8192 cycles (250 carrier periods), and keeps the bit if the count is at most
// +4. While busy the macro gets the idle stream (0101...) on DIN and the trial
// code on TRIM; otherwise DIN passes from the host and TRIM is the host's code
// until the first search ends, and the found code from then on.

module trim_engine (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       host_din,
    input  logic [5:0] host_trim,
    input  logic       sensp,
    input  logic       sensm,
    output logic       din,
    output logic [5:0] trim,
    output logic       busy,
    output logic       done
);

    localparam int SETTLE_CYCLES = 1024;
    localparam int COUNT_CYCLES = 8192;
    localparam int KEEP_LIMIT = 4;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

    state_t state;
    logic [1:0] sensp_sync, sensm_sync;
    logic [12:0] cycles;
    logic signed [14:0] difference;
    logic [5:0] code, trial_bit, found;
    logic searched, idle_stream, keep;

    // two-flop synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sensp_sync <= 2'b00;
            sensm_sync <= 2'b00;
        end else begin
            sensp_sync <= {sensp_sync[0], sensp};
            sensm_sync <= {sensm_sync[0], sensm};
        end
    end

    assign keep = (difference <= KEEP_LIMIT);

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cycles <= '0;
            difference <= '0;
            code <= '0;
            trial_bit <= '0;
            found <= '0;
            searched <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state <= SETTLE;
                    code <= 6'b100000;
                    trial_bit <= 6'b100000;
                    cycles <= '0;
                    done <= 1'b0;
                end

                SETTLE: begin
                    cycles <= cycles + 1'b1;
                    difference <= '0;
                    if (cycles == SETTLE_CYCLES - 1) begin
                        cycles <= '0;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    cycles <= cycles + 1'b1;
                    if (sensp_sync[1] && !sensm_sync[1])
                        difference <= difference + 1'b1;
                    else if (sensm_sync[1] && !sensp_sync[1])
                        difference <= difference - 1'b1;
                    if (cycles == COUNT_CYCLES - 1)
                        state <= DECIDE;
                end

                DECIDE: begin
                    cycles <= '0;
                    if (keep)
                        code <= code | (trial_bit >> 1);
                    else
                        code <= (code & ~trial_bit) | (trial_bit >> 1);
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit[0]) begin
                        found <= keep ? code : (code & ~trial_bit);
                        searched <= 1'b1;
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // idle stream while busy
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            idle_stream <= 1'b0;
        else if (state == IDLE)
            idle_stream <= 1'b0;
        else
            idle_stream <= !idle_stream;
    end

    assign busy = (state != IDLE);
    assign din = busy ? idle_stream : host_din;
    assign trim = busy ? code : (searched ? found : host_trim);

endmodule
