// Coarse feedback counter

module ormeld_fb_counter #(
    parameter int WIDTH = 14
) (
    input  logic             cnt_clk,
    input  logic             clear,
    output logic [WIDTH-1:0] coarse
);

    // Clear forces the monitor's q0 low, which can raise cnt_clk by itself. The asynchronous
    // reset is held over that edge, so the counter starts from zero with the Johnson counter.
    always_ff @(posedge cnt_clk or posedge clear) begin
        if (clear)
            coarse <= '0;
        else
            coarse <= coarse + 1'b1;
    end

endmodule
