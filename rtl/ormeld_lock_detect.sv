// Monitor flag watch

module ormeld_lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic watch,
    input  logic quiet_restart,
    input  logic flag_up,
    input  logic flag_dn,
    output logic clear_req,
    output logic quiet,
    output logic up_seen,
    output logic dn_seen,
    output logic loss
);

    // 64 reference cycles are 32 logic cycles
    localparam logic [5:0] QUIET_CYCLES = 6'd32;
    localparam logic [4:0] WINDOW_LAST = 5'd31;
    localparam logic [2:0] LOSS_WINDOWS = 3'd4;

    // Samples that still show a flag from before the last clear
    localparam logic [1:0] BLANK = 2'd3;

    logic up_sync;
    logic dn_sync;
    logic enabled;
    logic [1:0] blank;
    logic [5:0] quiet_count;
    logic [4:0] window_count;
    logic window_flagged;
    logic [2:0] flagged_windows;
    logic flag_now;
    logic window_hit;

    ormeld_sync #(.WIDTH(2)) flag_sync (
        .clk(clk),
        .rst_n(rst_n),
        .d({flag_up, flag_dn}),
        .q({up_sync, dn_sync})
    );

    assign flag_now = enable && enabled && blank == 0 && (up_sync || dn_sync);
    assign window_hit = window_flagged || flag_now;
    assign quiet = quiet_count == QUIET_CYCLES;

    // Track flags and quiet cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled <= 1'b0;
            blank <= '0;
            clear_req <= 1'b0;
            quiet_count <= '0;
            up_seen <= 1'b0;
            dn_seen <= 1'b0;
        end else begin
            enabled <= enable;
            clear_req <= 1'b0;
            up_seen <= 1'b0;
            dn_seen <= 1'b0;
            if (!enable) begin
                blank <= '0;
                quiet_count <= '0;
            end else if (!enabled) begin
                // Clear stale flags when the watch starts
                clear_req <= 1'b1;
                blank <= BLANK;
                quiet_count <= '0;
            end else if (flag_now) begin
                // Clear a seen flag so that the next one can be told apart
                clear_req <= 1'b1;
                blank <= BLANK;
                quiet_count <= '0;
                up_seen <= up_sync;
                dn_seen <= dn_sync;
            end else begin
                if (blank != 0)
                    blank <= blank - 2'd1;
                if (quiet_restart)
                    quiet_count <= '0;
                else if (!quiet)
                    quiet_count <= quiet_count + 6'd1;
            end
        end
    end

    // Count windows of 64 reference cycles that hold a flag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            window_flagged <= 1'b0;
            flagged_windows <= '0;
            loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!watch) begin
                window_count <= '0;
                window_flagged <= 1'b0;
                flagged_windows <= '0;
            end else if (window_count == WINDOW_LAST) begin
                window_count <= '0;
                window_flagged <= 1'b0;
                if (!window_hit) begin
                    flagged_windows <= '0;
                end else if (flagged_windows == LOSS_WINDOWS - 3'd1) begin
                    flagged_windows <= '0;
                    loss <= 1'b1;
                end else begin
                    flagged_windows <= flagged_windows + 3'd1;
                end
            end else begin
                window_count <= window_count + 5'd1;
                window_flagged <= window_hit;
            end
        end
    end

endmodule
