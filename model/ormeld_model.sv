// Ormeld loop model around the real logic

module ormeld_model (
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       clk_logic,
    input  logic       stop_fb,
    input  logic       flag_up_stuck_low
);
    timeunit 1ns;
    timeprecision 1fs;

    int params_serial;
    bit preset_mode;
    bit hold;
    real ref_start_s;
    real first_edge_s;

    // Delay of the gate into the monitor, for gates opened without and with cal_up
    real gate_delay_s = 0.0;
    real gate_delay_up_s = -1.0;
    real gate_shift_s;
    bit gate_at_monitor;

    // Logic outputs
    logic [2:0] band;
    logic [4:0] code;
    logic [1:0] swallow;
    logic force_mid;
    logic cal_up;
    logic cal_dn;
    logic pfd_en;
    logic gate;
    logic clear;

    // Analog nets
    bit ref_clk;
    bit clk_half;
    real next_rise_s;
    bit fb;
    bit up;
    bit dn;
    real i_pump_a;
    real g_force_s;
    real v_source_v;
    real v_ctrl_v;
    real v_zero_v;
    real v_tune_v;
    real f_osc_hz;
    int divide_ratio;
    bit flag_up;
    bit flag_dn;
    bit cnt_clk;
    bit cnt_q0;
    bit cnt_q1;
    bit gate_open;
    int passed_edges;

    // Segment of vtune from the filter to the oscillator
    real segment_start_s;
    real segment_offset_v;
    real segment_slope_v_per_s;
    real segment_amplitude_v[3];
    real segment_rate_per_s[3];
    int segment_serial;

    // Phase error at each comparison of the detector (fb minus ref, positive when fb lags)
    real phase_error_s;
    real compared_ref_s;
    int comparisons;

    // Set hold before the serial moves, so that no block starts a preset run unheld
    task automatic load_params(string path);
        block_params::load(path);
        preset_mode = block_params::get_or("preset", 0) == 1;
        hold = preset_mode;
        ref_start_s = block_params::get_or("ref_start_s", 1e-9);
        void'($value$plusargs("ref_start_s=%f", ref_start_s));
        params_serial++;
    endtask

    task automatic set_param(string name, real number);
        block_params::set(name, number);
        params_serial++;
    endtask

    initial begin
        string path;
        void'($value$plusargs("gate_delay_s=%f", gate_delay_s));
        if (!$value$plusargs("gate_delay_up_s=%f", gate_delay_up_s)) gate_delay_up_s = gate_delay_s;
        if (gate_delay_s < 0.0 || gate_delay_up_s < 0.0)
            $fatal(1, "+gate_delay_s and +gate_delay_up_s must not be negative");
        if ($value$plusargs("params=%s", path)) load_params(path);
    end

    // Move the gate against fb; each gate keeps the delay chosen when it opened
    /* verilator lint_off ZERODLY */
    always @(gate) begin
        if (gate) gate_shift_s = cal_up ? gate_delay_up_s : gate_delay_s;
        if (gate_shift_s > 0.0) gate_at_monitor <= #(gate_shift_s * 1e9) gate;
        else gate_at_monitor = gate;
    end
    /* verilator lint_on ZERODLY */

    // Release a preset run when the logic first enables the detector
    always @(posedge pfd_en) begin
        if (hold) begin
            if (band != 3'(block_params::get_int("preset_band"))
                || code != 5'(block_params::get_int("preset_code")))
                $fatal(1, "the logic closed the loop with band %0d and code %0d, not the preset %0d and %0d",
                       band, code, block_params::get_int("preset_band"),
                       block_params::get_int("preset_code"));
            first_edge_s = next_rise_s + block_params::get("preset_phase_s");
            hold = 1'b0;
        end
    end

    assign clk_logic = clk_half;

    ormeld_reference reference (
        .params_serial(params_serial),
        .start_s(ref_start_s),
        .ref_clk(ref_clk),
        .clk_logic(clk_half),
        .next_rise_s(next_rise_s)
    );

    ormeld_logic digital (
        .clk(clk_half),
        .rst_n(rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .flag_up(flag_up && !flag_up_stuck_low),
        .flag_dn(flag_dn),
        .cnt_clk(cnt_clk),
        .cnt_q0(cnt_q0),
        .cnt_q1(cnt_q1),
        .lock(lock),
        .band(band),
        .code(code),
        .swallow(swallow),
        .\force (force_mid),
        .cal_up(cal_up),
        .cal_dn(cal_dn),
        .pfd_en(pfd_en),
        .gate(gate),
        .clear(clear)
    );

    ormeld_pfd_pump pfd_pump (
        .params_serial(params_serial),
        .ref_clk(ref_clk),
        .fb(fb),
        .pfd_en(pfd_en),
        .cal_up(cal_up),
        .cal_dn(cal_dn),
        .code(code),
        .v_ctrl_v(v_ctrl_v),
        .up(up),
        .dn(dn),
        .i_pump_a(i_pump_a),
        .phase_error_s(phase_error_s),
        .compared_ref_s(compared_ref_s),
        .comparisons(comparisons)
    );

    ormeld_vforce vforce (
        .params_serial(params_serial),
        .force_mid(force_mid),
        .cal_up(cal_up),
        .cal_dn(cal_dn),
        .g_force_s(g_force_s),
        .v_source_v(v_source_v)
    );

    ormeld_filter filter (
        .params_serial(params_serial),
        .ref_clk(ref_clk),
        .hold(hold),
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

    ormeld_oscillator oscillator (
        .params_serial(params_serial),
        .segment_serial(segment_serial),
        .segment_start_s(segment_start_s),
        .segment_offset_v(segment_offset_v),
        .segment_slope_v_per_s(segment_slope_v_per_s),
        .segment_amplitude_v(segment_amplitude_v),
        .segment_rate_per_s(segment_rate_per_s),
        .band(band),
        .swallow(swallow),
        .stop_fb(stop_fb),
        .hold(hold),
        .first_edge_s(first_edge_s),
        .fb(fb),
        .f_osc_hz(f_osc_hz),
        .divide_ratio(divide_ratio)
    );

    ormeld_monitor monitor (
        .params_serial(params_serial),
        .ref_clk(ref_clk),
        .up(up),
        .dn(dn),
        .fb(fb),
        .gate(gate_at_monitor),
        .clear(clear),
        .flag_up(flag_up),
        .flag_dn(flag_dn),
        .cnt_clk(cnt_clk),
        .cnt_q0(cnt_q0),
        .cnt_q1(cnt_q1),
        .gate_open(gate_open),
        .passed_edges(passed_edges)
    );

endmodule
