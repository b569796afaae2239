// Reference clock and logic clock

module ormeld_reference (
    input  int  params_serial,
    input  real start_s,
    output bit  ref_clk,
    output bit  clk_logic,
    output real next_rise_s
);
    timeunit 1ns;
    timeprecision 1fs;
    /* verilator lint_off ZERODLY */

    real period_s;

    // Copy $realtime before scaling it, because Verilator truncates it to whole units in a product
    function automatic real now_s();
        real t_ns;
        t_ns = $realtime;
        return t_ns * 1e-9;
    endfunction

    // Place every edge from its index, so that rounding to the time step never accumulates
    initial begin
        longint edge_index;
        wait (params_serial > 0);
        period_s = 1.0 / block_params::get_positive("f_ref_hz");
        next_rise_s = start_s;
        forever begin
            real rise_s;
            rise_s = start_s + edge_index * period_s;
            if (rise_s > now_s()) #((rise_s - now_s()) * 1e9);
            ref_clk = 1'b1;
            next_rise_s = rise_s + period_s;
            #((rise_s + period_s / 2 - now_s()) * 1e9);
            ref_clk = 1'b0;

            // Toggle on the falling edge, as refbuf's divider does
            clk_logic = !clk_logic;
            edge_index++;
        end
    end

endmodule
