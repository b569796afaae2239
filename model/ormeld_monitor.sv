// Phase monitor and gated feedback counter

module ormeld_monitor (
    input  int params_serial,
    input  bit ref_clk,
    input  bit up,
    input  bit dn,
    input  bit fb,
    input  bit gate,
    input  bit clear,
    output bit flag_up,
    output bit flag_dn,
    output bit cnt_clk,
    output bit cnt_q0,
    output bit cnt_q1,
    output bit gate_open,
    output int passed_edges
);
    timeunit 1ns;
    timeprecision 1fs;

    real threshold_up_s;
    real threshold_dn_s;
    real up_rise_s;
    real dn_rise_s;
    bit up_late;
    bit up_stuck;

    // Copy $realtime before scaling it, because Verilator truncates it to whole units in a product
    function automatic real now_s();
        real t_ns;
        t_ns = $realtime;
        return t_ns * 1e-9;
    endfunction

    always @(params_serial) begin
        if (params_serial > 0) begin
            threshold_up_s = block_params::get_positive("threshold_up_s");
            threshold_dn_s = block_params::get_positive("threshold_dn_s");
        end
    end

    always @(posedge up) up_rise_s = now_s();
    always @(posedge dn) dn_rise_s = now_s();

    // Flag a lead longer than the threshold when the later pulse starts
    always @(posedge dn or posedge clear)
        if (clear) up_late = 1'b0;
        else if (up && now_s() - up_rise_s > threshold_up_s) up_late = 1'b1;

    always @(posedge up or posedge clear)
        if (clear) flag_dn = 1'b0;
        else if (dn && now_s() - dn_rise_s > threshold_dn_s) flag_dn = 1'b1;

    // Flag a stopped fb, which leaves up high through the next reference edge
    always @(posedge ref_clk or posedge clear)
        if (clear) up_stuck = 1'b0;
        else if (up) up_stuck = 1'b1;

    always_comb flag_up = up_late || up_stuck;

    // Sample the gate on the falling fb edge, then pass each rising edge while it is open
    always @(negedge fb)
        gate_open <= gate;

    // Johnson count: clear gives q1 q0 = 00, then 01, 11, 10
    always @(posedge fb or posedge clear)
        if (clear) begin
            cnt_q0 <= 1'b0;
            cnt_q1 <= 1'b0;
            passed_edges <= 0;
        end else if (gate_open) begin
            cnt_q0 <= !cnt_q1;
            cnt_q1 <= cnt_q0;
            passed_edges <= passed_edges + 1;
        end

    always_comb cnt_clk = !cnt_q0;

endmodule
