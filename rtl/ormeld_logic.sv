// Ormeld PLL control logic

module ormeld_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       flag_up,
    input  logic       flag_dn,
    input  logic       cnt_clk,
    input  logic       cnt_q0,
    input  logic       cnt_q1,
    output logic       lock,
    output logic [2:0] band,
    output logic [4:0] code,
    output logic [1:0] swallow,
    output logic       \force ,
    output logic       cal_up,
    output logic       cal_dn,
    output logic       pfd_en,
    output logic       gate,
    output logic       clear
);

    localparam logic [3:0] ADDR_CTRL = 4'd0;
    localparam logic [3:0] ADDR_STATUS = 4'd1;
    localparam logic [3:0] ADDR_BAND = 4'd2;
    localparam logic [3:0] ADDR_CODE = 4'd3;
    localparam logic [3:0] ADDR_COUNT_LO = 4'd4;
    localparam logic [3:0] ADDR_COUNT_HI = 4'd5;

    logic enable;
    logic n_sel;
    logic auto_relock;
    logic override;
    logic [2:0] band_setting;
    logic [4:0] code_setting;
    logic selftest_pass;
    logic selftest_fail;

    logic ctrl_write;
    logic band_code_write;
    logic selftest_request;

    logic seq_count_start;
    logic seq_count_long;
    logic count_abort;
    logic count_done;
    logic [15:0] count;
    logic count_clear;
    logic [1:0] seq_swallow;
    logic band_found;
    logic code_found;
    logic starting;
    logic seq_busy;
    logic no_band;
    logic cal_fail;
    logic loss_of_lock;
    logic detect_on;
    logic watch_on;

    logic watch_clear;
    logic quiet;
    logic up_seen;
    logic dn_seen;
    logic loss;

    logic test_busy;
    logic test_count_start;
    logic test_pause;
    logic test_quiet_restart;
    logic test_step;
    logic [1:0] test_swallow;
    logic test_pass;
    logic test_fail;

    assign ctrl_write = reg_we && reg_addr == ADDR_CTRL;
    assign band_code_write = reg_we && (reg_addr == ADDR_BAND || reg_addr == ADDR_CODE);
    assign selftest_request = ctrl_write && reg_wdata[3];

    // Take register writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            n_sel <= 1'b0;
            auto_relock <= 1'b0;
            override <= 1'b0;
            band_setting <= '0;
            code_setting <= 5'd14;
        end else begin
            if (ctrl_write) begin
                enable <= reg_wdata[0];
                n_sel <= reg_wdata[1];
                auto_relock <= reg_wdata[2];
                override <= reg_wdata[4];
            end
            if (reg_we && reg_addr == ADDR_BAND)
                band_setting <= reg_wdata[2:0];
            else if (band_found && !override)
                band_setting <= band;
            if (reg_we && reg_addr == ADDR_CODE)
                code_setting <= reg_wdata[4:0];
            else if (code_found && !override)
                code_setting <= code;
        end
    end

    // Decode register reads
    always_comb begin
        case (reg_addr)
            ADDR_CTRL: reg_rdata = {3'b000, override, 1'b0, auto_relock, n_sel, enable};
            ADDR_STATUS: reg_rdata = {1'b0, seq_busy || test_busy, selftest_fail, selftest_pass,
                                      loss_of_lock, cal_fail, no_band, lock};
            ADDR_BAND: reg_rdata = {5'b00000, band_setting};
            ADDR_CODE: reg_rdata = {3'b000, code_setting};
            ADDR_COUNT_LO: reg_rdata = count[7:0];
            ADDR_COUNT_HI: reg_rdata = count[15:8];
            default: reg_rdata = '0;
        endcase
    end

    ormeld_sequencer sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .ctrl_write(ctrl_write),
        .next_enable(reg_wdata[0]),
        .next_n_sel(reg_wdata[1]),
        .next_override(reg_wdata[4]),
        .band_code_write(band_code_write),
        .enable(enable),
        .n_sel(n_sel),
        .override(override),
        .auto_relock(auto_relock),
        .band_setting(band_setting),
        .code_setting(code_setting),
        .count_start(seq_count_start),
        .count_long(seq_count_long),
        .count_abort(count_abort),
        .count_done(count_done),
        .count(count),
        .quiet(quiet),
        .loss(loss),
        .selftest_busy(test_busy),
        .detect_on(detect_on),
        .watch_on(watch_on),
        .band(band),
        .code(code),
        .swallow(seq_swallow),
        .force_mid(\force ),
        .cal_up(cal_up),
        .cal_dn(cal_dn),
        .pfd_en(pfd_en),
        .lock(lock),
        .band_found(band_found),
        .code_found(code_found),
        .starting(starting),
        .busy(seq_busy),
        .no_band(no_band),
        .cal_fail(cal_fail),
        .loss_of_lock(loss_of_lock)
    );

    ormeld_count_gate count_gate (
        .clk(clk),
        .rst_n(rst_n),
        .start(seq_count_start || (test_count_start && lock)),
        .long_gate(seq_count_long && !test_busy),
        .abort(count_abort),
        .clear(clear),
        .cnt_clk(cnt_clk),
        .cnt_q0(cnt_q0),
        .cnt_q1(cnt_q1),
        .clear_req(count_clear),
        .gate(gate),
        .done(count_done),
        .count(count)
    );

    ormeld_lock_detect lock_detect (
        .clk(clk),
        .rst_n(rst_n),
        .enable(detect_on && !test_pause),
        .watch(watch_on),
        .quiet_restart(test_quiet_restart),
        .flag_up(flag_up),
        .flag_dn(flag_dn),
        .clear_req(watch_clear),
        .quiet(quiet),
        .up_seen(up_seen),
        .dn_seen(dn_seen),
        .loss(loss)
    );

    ormeld_selftest selftest (
        .clk(clk),
        .rst_n(rst_n),
        .run(selftest_request && lock && !test_busy),
        .abort(!lock),
        .swallow_normal(seq_swallow),
        .count_done(count_done),
        .count(count),
        .up_seen(up_seen),
        .dn_seen(dn_seen),
        .quiet(quiet),
        .busy(test_busy),
        .count_start(test_count_start),
        .pause_watch(test_pause),
        .quiet_restart(test_quiet_restart),
        .swallow_step(test_step),
        .swallow_test(test_swallow),
        .pass(test_pass),
        .fail(test_fail)
    );

    // Hold the self-test result, and fail a start while unlocked
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            selftest_pass <= 1'b0;
            selftest_fail <= 1'b0;
        end else if (starting) begin
            selftest_pass <= 1'b0;
            selftest_fail <= 1'b0;
        end else if (selftest_request && !lock) begin
            selftest_pass <= 1'b0;
            selftest_fail <= 1'b1;
        end else if (selftest_request && !test_busy) begin
            selftest_pass <= 1'b0;
            selftest_fail <= 1'b0;
        end else if (test_pass) begin
            selftest_pass <= 1'b1;
        end else if (test_fail) begin
            selftest_fail <= 1'b1;
        end
    end

    // Retime the outputs that reach the monitor and the counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear <= 1'b1;
            swallow <= 2'b01;
        end else begin
            clear <= count_clear || watch_clear;
            swallow <= test_step ? test_swallow : seq_swallow;
        end
    end

endmodule
