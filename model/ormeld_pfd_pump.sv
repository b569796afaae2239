// Phase detector and charge pump

// Two detector flops with a common reset after both have set
module ormeld_pfd_flops (
    input  bit  ref_clk,
    input  bit  fb,
    input  bit  enable,
    input  real ref_delay_s,
    input  real fb_delay_s,
    input  real reset_s,
    output bit  up,
    output bit  dn,
    output real up_rise_s,
    output real dn_rise_s,
    output int  pairs
);
    timeunit 1ns;
    timeprecision 1fs;
    /* verilator lint_off ZERODLY */

    bit resetting;

    // Copy $realtime before scaling it, because Verilator truncates it to whole units in a product
    function automatic real now_s();
        real t_ns;
        t_ns = $realtime;
        return t_ns * 1e-9;
    endfunction

    task automatic start_reset();
        resetting = 1'b1;
        pairs++;
        fork
            begin
                #(reset_s * 1e9);
                up = 1'b0;
                dn = 1'b0;
                resetting = 1'b0;
            end
        join_none
    endtask

    // An edge that arrives while the flops are held in reset is lost, as in the circuit
    task automatic set_up();
        if (!enable || resetting || up) return;
        up = 1'b1;
        up_rise_s = now_s();
        if (dn) start_reset();
    endtask

    task automatic set_dn();
        if (!enable || resetting || dn) return;
        dn = 1'b1;
        dn_rise_s = now_s();
        if (up) start_reset();
    endtask

    always @(posedge ref_clk)
        if (enable)
            fork
                begin
                    #(ref_delay_s * 1e9);
                    set_up();
                end
            join_none

    always @(posedge fb)
        if (enable)
            fork
                begin
                    #(fb_delay_s * 1e9);
                    set_dn();
                end
            join_none

    always @(negedge enable) begin
        up = 1'b0;
        dn = 1'b0;
    end

endmodule

module ormeld_pfd_pump (
    input  int       params_serial,
    input  bit       ref_clk,
    input  bit       fb,
    input  bit       pfd_en,
    input  bit       cal_up,
    input  bit       cal_dn,
    input  bit [4:0] code,
    input  real      v_ctrl_v,
    output bit       up,
    output bit       dn,
    output real      i_pump_a,
    output real      phase_error_s,
    output real      compared_ref_s,
    output int       comparisons
);
    timeunit 1ns;
    timeprecision 1fs;

    real up_volts[32][block_params::PUMP_POINTS];
    real up_amps[32][block_params::PUMP_POINTS];
    real dn_volts[32][block_params::PUMP_POINTS];
    real dn_amps[32][block_params::PUMP_POINTS];
    int up_count[32];
    int dn_count[32];
    real delay_s;
    real reset_s;
    real offset_s;
    real i_up_a;
    real i_dn_a;
    real shift_s;
    bit up_on;
    bit dn_on;
    bit loaded;
    real up_rise_s;
    real dn_rise_s;
    real pump_up_rise_s;
    real pump_dn_rise_s;
    int pump_pairs;
    int pairs;

    // Read the pump table and the detector timing
    always @(params_serial) begin
        if (params_serial > 0) begin
            for (int c = 0; c < 32; c++) begin
                up_count[c] = block_params::pump_line("up", c, up_volts[c], up_amps[c]);
                dn_count[c] = block_params::pump_line("dn", c, dn_volts[c], dn_amps[c]);
            end
            delay_s = block_params::get("pfd_delay_s");
            reset_s = block_params::get_positive("pfd_reset_s");
            offset_s = block_params::get("static_offset_s");
            if (delay_s < 0) $fatal(1, "pfd_delay_s must not be negative, not %g", delay_s);
            loaded = 1'b1;
        end
    end

    // Take both currents at vctrl as the filter last published it, at least once a reference cycle
    // Shift the detector's view of fb so that the net charge is zero at the measured offset
    // With unequal currents the zero of a reset-limited detector sits at skew_zero, so the
    // shift moves it to offset_s. The later input is delayed, never the earlier one advanced.
    always_comb begin
        real skew_zero_s;
        i_up_a = loaded ? block_params::line_current(up_volts[code], up_amps[code], up_count[code], v_ctrl_v) : 0.0;
        i_dn_a = loaded ? block_params::line_current(dn_volts[code], dn_amps[code], dn_count[code], v_ctrl_v) : 0.0;
        if (!loaded)
            skew_zero_s = 0.0;
        else if (i_dn_a >= i_up_a)
            skew_zero_s = reset_s * (i_dn_a / i_up_a - 1.0);
        else
            skew_zero_s = reset_s * (1.0 - i_up_a / i_dn_a);
        shift_s = offset_s - skew_zero_s;
    end

    // Logic edges, as the monitor and the benches see them
    ormeld_pfd_flops detector (
        .ref_clk(ref_clk),
        .fb(fb),
        .enable(pfd_en),
        .ref_delay_s(delay_s),
        .fb_delay_s(delay_s),
        .reset_s(reset_s),
        .up(up),
        .dn(dn),
        .up_rise_s(up_rise_s),
        .dn_rise_s(dn_rise_s),
        .pairs(pairs)
    );

    // Switch timing, as the charge sees it
    ormeld_pfd_flops switches (
        .ref_clk(ref_clk),
        .fb(fb),
        .enable(pfd_en),
        .ref_delay_s(delay_s + (shift_s > 0 ? shift_s : 0.0)),
        .fb_delay_s(delay_s + (shift_s < 0 ? -shift_s : 0.0)),
        .reset_s(reset_s),
        .up(up_on),
        .dn(dn_on),
        .up_rise_s(pump_up_rise_s),
        .dn_rise_s(pump_dn_rise_s),
        .pairs(pump_pairs)
    );

    // Count the comparison only after its figures are in place
    always @(pairs) begin
        phase_error_s = dn_rise_s - up_rise_s;
        compared_ref_s = up_rise_s - delay_s;
        comparisons = pairs;
    end

    // Sum the source and the sink, each held on by its calibration select
    always_comb
        i_pump_a = ((up_on || cal_up) ? i_up_a : 0.0) - ((dn_on || cal_dn) ? i_dn_a : 0.0);

endmodule
