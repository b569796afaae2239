// Built-in self-test

module ormeld_selftest (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        abort,
    input  logic [1:0]  swallow_normal,
    input  logic        count_done,
    input  logic [15:0] count,
    input  logic        up_seen,
    input  logic        dn_seen,
    input  logic        quiet,
    output logic        busy,
    output logic        count_start,
    output logic        pause_watch,
    output logic        quiet_restart,
    output logic        swallow_step,
    output logic [1:0]  swallow_test,
    output logic        pass,
    output logic        fail
);

    // fb over the 2 us gate when locked, for either N
    localparam logic [15:0] LOCKED_COUNT = 16'd400;

    // Cycles for the watch to clear stale flags, and the longest wait for 64 quiet cycles
    localparam logic [10:0] ARM_CYCLES = 11'd8;
    localparam logic [10:0] QUIET_TIMEOUT = 11'd2047;

    typedef enum logic [3:0] {
        IDLE,
        COUNT_REQUEST,
        COUNT_WAIT,
        ARM,
        LATE_PAIR,
        LATE_WATCH,
        EARLY_PAIR,
        EARLY_WATCH,
        REPORT
    } state_t;

    state_t state;
    logic [10:0] timer;
    logic count_ok;
    logic late_flagged;
    logic early_flagged;
    logic timed_out;

    assign busy = state != IDLE;
    assign count_start = state == COUNT_REQUEST;
    assign pause_watch = state == COUNT_REQUEST || state == COUNT_WAIT;
    assign quiet_restart = state == LATE_PAIR || state == EARLY_PAIR;
    assign swallow_step = state == LATE_PAIR || state == EARLY_PAIR;

    // Step N up to make fb late and down to make it early
    assign swallow_test = state == LATE_PAIR ? swallow_normal + 2'd1 : swallow_normal - 2'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            count_ok <= 1'b0;
            late_flagged <= 1'b0;
            early_flagged <= 1'b0;
            timed_out <= 1'b0;
            pass <= 1'b0;
            fail <= 1'b0;
        end else begin
            pass <= 1'b0;
            fail <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        if (run) begin
                            count_ok <= 1'b0;
                            late_flagged <= 1'b0;
                            early_flagged <= 1'b0;
                            timed_out <= 1'b0;
                            state <= COUNT_REQUEST;
                        end
                    end

                    // Count fb against the reference
                    COUNT_REQUEST: state <= COUNT_WAIT;
                    COUNT_WAIT: begin
                        if (count_done) begin
                            count_ok <= count >= LOCKED_COUNT - 16'd1 && count <= LOCKED_COUNT + 16'd1;
                            timer <= ARM_CYCLES;
                            state <= ARM;
                        end
                    end
                    ARM: begin
                        if (timer == 0)
                            state <= LATE_PAIR;
                        else
                            timer <= timer - 11'd1;
                    end

                    // Run two reference cycles at N + 1, then wait for 64 quiet cycles
                    LATE_PAIR: begin
                        timer <= QUIET_TIMEOUT;
                        state <= LATE_WATCH;
                    end
                    LATE_WATCH: begin
                        if (up_seen)
                            late_flagged <= 1'b1;
                        if (quiet) begin
                            state <= EARLY_PAIR;
                        end else if (timer == 0) begin
                            timed_out <= 1'b1;
                            state <= EARLY_PAIR;
                        end else begin
                            timer <= timer - 11'd1;
                        end
                    end

                    // Run two reference cycles at N - 1, then wait for 64 quiet cycles
                    EARLY_PAIR: begin
                        timer <= QUIET_TIMEOUT;
                        state <= EARLY_WATCH;
                    end
                    EARLY_WATCH: begin
                        if (dn_seen)
                            early_flagged <= 1'b1;
                        if (quiet) begin
                            state <= REPORT;
                        end else if (timer == 0) begin
                            timed_out <= 1'b1;
                            state <= REPORT;
                        end else begin
                            timer <= timer - 11'd1;
                        end
                    end

                    REPORT: begin
                        if (count_ok && late_flagged && early_flagged && !timed_out)
                            pass <= 1'b1;
                        else
                            fail <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
