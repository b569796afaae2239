// Pump code from the gain step

module ormeld_code_calc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        n_sel,
    input  logic [15:0] count_minus,
    input  logic [15:0] count_plus,
    output logic        done,
    output logic [4:0]  code,
    output logic        cal_fail
);

    // Count difference that gives 2 MHz in the exact loop
    localparam int GAIN_TARGET_N31 = 98;
    localparam int GAIN_TARGET_N32 = 98;

    // Pump DAC, I = Iu x (CODE_BASE + code), stepped at CAL_CODE
    localparam int CODE_BASE = 10;
    localparam int CAL_CODE = 14;
    localparam int CODE_MAX = 31;

    localparam logic [16:0] SCALE_N31 = 17'(2 * (CODE_BASE + CAL_CODE) * GAIN_TARGET_N31);
    localparam logic [16:0] SCALE_N32 = 17'(2 * (CODE_BASE + CAL_CODE) * GAIN_TARGET_N32);

    logic [16:0] difference;
    logic running;
    logic [4:0] step;
    logic [16:0] quotient;
    logic [16:0] remainder;
    logic [16:0] divisor;
    logic [17:0] shifted;

    assign difference = {1'b0, count_plus} - {1'b0, count_minus};
    assign shifted = {remainder, quotient[16]};

    // Divide, round and clamp
    // The rounded quotient is floor((48 target + d) / 2d), where 48 = 2 (CODE_BASE + CAL_CODE).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            step <= '0;
            quotient <= '0;
            remainder <= '0;
            divisor <= '0;
            done <= 1'b0;
            code <= 5'(CAL_CODE);
            cal_fail <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                if (difference[16] || difference == 0) begin
                    code <= 5'(CODE_MAX);
                    cal_fail <= 1'b1;
                    done <= 1'b1;
                end else begin
                    quotient <= (n_sel ? SCALE_N32 : SCALE_N31) + difference;
                    divisor <= {difference[15:0], 1'b0};
                    remainder <= '0;
                    step <= 5'd17;
                    running <= 1'b1;
                end
            end else if (running) begin
                if (step != 0) begin
                    step <= step - 5'd1;
                    if (shifted >= {1'b0, divisor}) begin
                        remainder <= 17'(shifted - {1'b0, divisor});
                        quotient <= {quotient[15:0], 1'b1};
                    end else begin
                        remainder <= shifted[16:0];
                        quotient <= {quotient[15:0], 1'b0};
                    end
                end else begin
                    running <= 1'b0;
                    done <= 1'b1;
                    if (quotient < 17'(CODE_BASE)) begin
                        code <= '0;
                        cal_fail <= 1'b1;
                    end else if (quotient > 17'(CODE_BASE + CODE_MAX)) begin
                        code <= 5'(CODE_MAX);
                        cal_fail <= 1'b1;
                    end else begin
                        code <= 5'(quotient - 17'(CODE_BASE));
                        cal_fail <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
