// Feedback clock and gated Johnson counter

`timescale 1ns / 1ps

module fb_count_source (
    input  logic gate,
    input  logic clear,
    output logic cnt_clk,
    output logic cnt_q0,
    output logic cnt_q1
);

    realtime period = 5.0;
    realtime start_delay = 0.0;
    bit running = 1'b0;
    int counted = 0;

    logic fb = 1'b0;
    logic gate_fall = 1'b0;
    logic gate_rise = 1'b0;

    assign cnt_clk = ~cnt_q0;

    // Run fb at a set period from a set phase
    task automatic start(input realtime fb_period, input realtime delay);
        period = fb_period;
        start_delay = delay;
        running = 1'b1;
    endtask

    initial begin
        wait (running);
        #(start_delay);
        forever begin
            #(period / 2.0) fb = ~fb;
        end
    end

    // Sample the gate on the falling edge, resample it on the rising edge
    always @(negedge fb)
        gate_fall <= gate;

    always @(posedge fb)
        gate_rise <= gate_fall;

    // Step the Johnson counter on counted edges, and clear it with the tally
    always @(posedge fb or posedge clear) begin
        if (clear) begin
            cnt_q0 <= 1'b0;
            cnt_q1 <= 1'b0;
            counted <= 0;
        end else if (gate_rise) begin
            cnt_q0 <= ~cnt_q1;
            cnt_q1 <= cnt_q0;
            counted <= counted + 1;
        end
    end

endmodule
