// Gated feedback count

module ormeld_count_gate (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        long_gate,
    input  logic        abort,
    input  logic        clear,
    input  logic        cnt_clk,
    input  logic        cnt_q0,
    input  logic        cnt_q1,
    output logic        clear_req,
    output logic        gate,
    output logic        done,
    output logic [15:0] count
);

    // Gate lengths in logic cycles (2 us and 30 us)
    localparam logic [11:0] SHORT_GATE = 12'd200;
    localparam logic [11:0] LONG_GATE = 12'd3000;

    // Cycles from the end of clear to the gate, and from the gate to the read
    localparam logic [11:0] PREPARE = 12'd3;
    localparam logic [11:0] DRAIN = 12'd8;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        PREPARE_GATE,
        OPEN,
        WAIT_IDLE
    } state_t;

    state_t state;
    logic [11:0] timer;
    logic long_held;
    logic [13:0] coarse;
    logic [1:0] johnson;
    logic [15:0] whole;

    // Count cnt_clk rises in their own domain
    ormeld_fb_counter #(.WIDTH(14)) coarse_counter (
        .cnt_clk(cnt_clk),
        .clear(clear),
        .coarse(coarse)
    );

    ormeld_sync #(.WIDTH(2)) johnson_sync (
        .clk(clk),
        .rst_n(rst_n),
        .d({cnt_q1, cnt_q0}),
        .q(johnson)
    );

    // Add the frozen Johnson state (q1 q0 = 00, 01, 11, 10 give 0, 1, 2 and -1)
    always_comb begin
        case (johnson)
            2'b01: whole = {coarse, 2'b00} + 16'd1;
            2'b11: whole = {coarse, 2'b00} + 16'd2;
            2'b10: whole = {coarse, 2'b00} - 16'd1;
            default: whole = {coarse, 2'b00};
        endcase
    end

    // Clear, open, close, then read once cnt_clk has stopped
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            long_held <= 1'b0;
            clear_req <= 1'b0;
            gate <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            clear_req <= 1'b0;
            if (abort) begin
                state <= IDLE;
                gate <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            long_held <= long_gate;
                            clear_req <= 1'b1;
                            state <= CLEAR;
                        end
                    end
                    CLEAR: begin
                        timer <= PREPARE;
                        state <= PREPARE_GATE;
                    end
                    PREPARE_GATE: begin
                        if (timer == 0) begin
                            gate <= 1'b1;
                            timer <= (long_held ? LONG_GATE : SHORT_GATE) - 12'd1;
                            state <= OPEN;
                        end else begin
                            timer <= timer - 12'd1;
                        end
                    end
                    OPEN: begin
                        if (timer == 0) begin
                            gate <= 1'b0;
                            timer <= DRAIN;
                            state <= WAIT_IDLE;
                        end else begin
                            timer <= timer - 12'd1;
                        end
                    end
                    WAIT_IDLE: begin
                        if (timer == 0) begin
                            count <= whole;
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            timer <= timer - 12'd1;
                        end
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
