// Filter and oscillator step check

module block_step;
    timeunit 1ns;
    timeprecision 1fs;
    /* verilator lint_off ZERODLY */

    localparam real CURRENT_A = 40e-6;
    localparam real START_S = 10e-9;
    localparam real SAMPLE_S = 5e-9;
    localparam int PULSE_SAMPLES = 100;
    localparam int SAMPLES = 300;
    localparam real FORCE_TIME_S = 20e-6;

    int params_serial;
    bit ref_clk;
    real i_pump_a;
    real g_force_s;
    real v_source_v;
    real v_ctrl_v;
    real v_zero_v;
    real v_tune_v;
    real segment_start_s;
    real segment_offset_v;
    real segment_slope_v_per_s;
    real segment_amplitude_v[3];
    real segment_rate_per_s[3];
    int segment_serial;

    bit force_mid;
    bit cal_up;
    bit cal_dn;

    ormeld_vforce vforce (
        .params_serial(params_serial),
        .force_mid(force_mid),
        .cal_up(cal_up),
        .cal_dn(cal_dn),
        .g_force_s(g_force_s),
        .v_source_v(v_source_v)
    );

    bit fb;
    real f_osc_hz;
    int divide_ratio;

    ormeld_filter filter (
        .params_serial(params_serial),
        .ref_clk(ref_clk),
        .hold(1'b0),
        .i_pump_a(i_pump_a),
        .g_force_s(g_force_s),
        .v_source_v(v_source_v),
        .v_ctrl_v(v_ctrl_v),
        .v_zero_v(v_zero_v),
        .v_tune_v(v_tune_v),
        .segment_start_s(segment_start_s),
        .segment_offset_v(segment_offset_v),
        .segment_slope_v_per_s(segment_slope_v_per_s),
        .segment_amplitude_v(segment_amplitude_v),
        .segment_rate_per_s(segment_rate_per_s),
        .segment_serial(segment_serial)
    );

    // Copy $realtime before scaling it, because Verilator truncates it to whole units in a product
    // Band 0 at N = 31 from a discharged filter
    ormeld_oscillator oscillator (
        .params_serial(params_serial),
        .segment_serial(segment_serial),
        .segment_start_s(segment_start_s),
        .segment_offset_v(segment_offset_v),
        .segment_slope_v_per_s(segment_slope_v_per_s),
        .segment_amplitude_v(segment_amplitude_v),
        .segment_rate_per_s(segment_rate_per_s),
        .band(3'd0),
        .swallow(2'b01),
        .stop_fb(1'b0),
        .hold(1'b0),
        .first_edge_s(0.0),
        .fb(fb),
        .f_osc_hz(f_osc_hz),
        .divide_ratio(divide_ratio)
    );

    always @(posedge fb)
        if (!force_mid) $display("edge %.7f", $realtime);

    function automatic real now_s();
        real t_ns;
        t_ns = $realtime;
        return t_ns * 1e-9;
    endfunction

    // vtune as the oscillator reads it from the published segment
    function automatic real vtune_at(real t_s);
        real tau = t_s - segment_start_s;
        real v = segment_offset_v + segment_slope_v_per_s * tau;
        for (int k = 0; k < 3; k++) v += segment_amplitude_v[k] * $exp(-segment_rate_per_s[k] * tau);
        return v;
    endfunction

    task automatic wait_until(real t_s);
        if (t_s > now_s()) #((t_s - now_s()) * 1e9);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "give the parameter file as +params=FILE");
        block_params::load(path);
        params_serial = 1;

        // step the pump current on, then off, and sample vtune in between the edges
        $display("model: current pulse of %.0f uA from %.0f ns for %0d samples", CURRENT_A * 1e6,
                 START_S * 1e9, PULSE_SAMPLES);
        for (int k = 0; k < SAMPLES; k++) begin
            real t_s;
            t_s = START_S + (k + 0.5) * SAMPLE_S;
            wait_until(t_s - 0.5 * SAMPLE_S);
            if (k == 0) i_pump_a = CURRENT_A;
            if (k == PULSE_SAMPLES) i_pump_a = 0.0;
            wait_until(t_s);
            $display("sample %.6f %.12e", t_s * 1e9, vtune_at(t_s));
        end

        // force with each calibration select held on, and report where vtune settles
        force_mid = 1'b1;
        cal_dn = 1'b1;
        i_pump_a = -block_params::pump_current("dn", 14, block_params::get("v_minus_v"));
        wait_until(now_s() + FORCE_TIME_S);
        $display("forced_minus = %.9f", vtune_at(now_s()));
        cal_dn = 1'b0;
        cal_up = 1'b1;
        i_pump_a = block_params::pump_current("up", 14, block_params::get("v_plus_v"));
        wait_until(now_s() + FORCE_TIME_S);
        $display("forced_plus = %.9f", vtune_at(now_s()));
        $finish;
    end

endmodule
