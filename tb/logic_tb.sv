// Logic bench around the loop model

`timescale 1ns / 1ps

module logic_tb;

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] BAND = 4'd2;
    localparam logic [3:0] CODE = 4'd3;
    localparam logic [3:0] COUNT_LO = 4'd4;
    localparam logic [3:0] COUNT_HI = 4'd5;

    localparam logic [7:0] ENABLE = 8'h01;
    localparam logic [7:0] N_SEL = 8'h02;
    localparam logic [7:0] AUTO_RELOCK = 8'h04;
    localparam logic [7:0] SELFTEST_START = 8'h08;
    localparam logic [7:0] OVERRIDE = 8'h10;

    localparam int LOCK = 0;
    localparam int NO_BAND = 1;
    localparam int CAL_FAIL = 2;
    localparam int LOSS_OF_LOCK = 3;
    localparam int SELFTEST_PASS = 4;
    localparam int SELFTEST_FAIL = 5;
    localparam int BUSY = 6;

    // Time limits in microseconds
    localparam real LOCK_LIMIT_US = 100.0;
    localparam real LOSS_LIMIT_US = 3.0;
    localparam real SELFTEST_LIMIT_US = 50.0;
    localparam int ENTRY_CYCLES = 4;

    logic rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic lock;
    logic clk_logic;
    logic stop_fb = 1'b0;
    logic flag_up_stuck_low = 1'b0;

    int failures = 0;
    string case_name;

    ormeld_model model (
        .rst_n(rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .clk_logic(clk_logic),
        .stop_fb(stop_fb),
        .flag_up_stuck_low(flag_up_stuck_low)
    );

    unit_cases unit ();

    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("logic_tb: check failed at %.3f us: %s", $realtime / 1000.0, what);
        end
    endfunction

    function automatic real now_us();
        return $realtime / 1000.0;
    endfunction

    // Access registers on the logic clock
    task automatic write_reg(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk_logic);
        reg_addr = address;
        reg_wdata = value;
        reg_we = 1'b1;
        @(negedge clk_logic);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] value);
        @(negedge clk_logic);
        reg_addr = address;
        #1;
        value = reg_rdata;
    endtask

    task automatic reset_logic();
        rst_n = 1'b0;
        repeat (4) @(posedge clk_logic);
        @(negedge clk_logic);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_logic);
    endtask

    // Wait for a level on lock, counting logic cycles
    task automatic wait_lock(input bit level, input real limit_us, output bit reached);
        int cycles = int'(limit_us * 100.0);
        reached = 1'b0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (lock == level) begin
                reached = 1'b1;
                break;
            end
            @(posedge clk_logic);
        end
    endtask

    task automatic wait_idle(input real limit_us, output bit reached);
        int cycles = int'(limit_us * 100.0);
        reached = 1'b0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk_logic);
            if (!model.digital.seq_busy && !model.digital.test_busy) begin
                reached = 1'b1;
                break;
            end
        end
    endtask

    // Wait for lock after a write, then compare the band and code with the parameter file
    task automatic expect_lock(input int n, input real started_us, input string what);
        bit reached;
        logic [7:0] value;
        wait_lock(1'b1, LOCK_LIMIT_US - (now_us() - started_us), reached);
        check(reached, $sformatf("%s: no lock within %.0f us", what, LOCK_LIMIT_US));
        if (!reached)
            return;
        $display("logic_tb: %s: lock %.2f us after its start", what, now_us() - started_us);
        read_reg(BAND, value);
        check(value == 8'(block_params::get_int($sformatf("expect_band_n%0d", n))),
              $sformatf("%s: BAND %0d, not %0d", what, value, block_params::get_int($sformatf("expect_band_n%0d", n))));
        read_reg(CODE, value);
        check(value == 8'(block_params::get_int($sformatf("expect_code_n%0d", n))),
              $sformatf("%s: CODE %0d, not %0d", what, value, block_params::get_int($sformatf("expect_code_n%0d", n))));
        check(model.digital.band == model.digital.band_setting && model.digital.code == model.digital.code_setting,
              $sformatf("%s: outputs band %0d and code %0d differ from the registers", what, model.digital.band,
                        model.digital.code));
        check(model.digital.swallow == 2'(n - 30), $sformatf("%s: swallow %0d for N = %0d", what,
                                                             model.digital.swallow, n));
        read_reg(STATUS, value);
        check(!value[NO_BAND] && !value[CAL_FAIL] && !value[BUSY],
              $sformatf("%s: STATUS %b after lock", what, value));
        $display("logic_tb: %s: band %0d, code %0d", what, model.digital.band, model.digital.code);
    endtask

    // Check rules that hold in every case
    bit watching = 1'b0;
    int gate_clears = 0;
    int open_loop_changes = 0;
    int forced_pump = 0;
    int both_steps = 0;
    int count_errors = 0;
    int counts_checked = 0;

    always @(posedge model.clear)
        if (watching && (model.gate || model.gate_open)) begin
            gate_clears++;
            if (gate_clears == 1)
                $display("logic_tb: clear rose at %.3f us with a count gate open", now_us());
        end

    always @(model.swallow or model.band or model.code)
        if (watching && rst_n && model.pfd_en && !model.force_mid && !model.digital.test_busy) begin
            open_loop_changes++;
            if (open_loop_changes == 1)
                $display("logic_tb: swallow, band or code changed at %.3f us with the loop closed", now_us());
        end

    always @(posedge clk_logic) begin
        if (watching && model.pfd_en && model.force_mid)
            forced_pump++;
        if (watching && model.cal_up && model.cal_dn)
            both_steps++;
    end

    // Compare every count with the edges that the monitor passed
    always @(posedge clk_logic)
        if (watching && model.digital.count_done) begin
            #1;
            counts_checked++;
            if (model.digital.count != 16'(model.passed_edges)) begin
                count_errors++;
                $display("logic_tb: count %0d at %.3f us, the monitor passed %0d edges", model.digital.count,
                         now_us(), model.passed_edges);
            end
        end

    function automatic void check_rules();
        $display("logic_tb: %0d counts checked against the monitor's edges", counts_checked);
        check(gate_clears == 0, $sformatf("clear rose %0d times with a gate open", gate_clears));
        check(open_loop_changes == 0, $sformatf("%0d changes of swallow, band or code with the loop closed",
                                                open_loop_changes));
        check(forced_pump == 0, $sformatf("pfd_en and force together for %0d cycles", forced_pump));
        check(both_steps == 0, $sformatf("cal_up and cal_dn together for %0d cycles", both_steps));
        check(count_errors == 0, $sformatf("%0d counts differ from the monitor's edges", count_errors));
    endfunction

    // Start up at either N
    task automatic case_lock(input int n);
        real written_us;
        bit held;
        reset_logic();
        write_reg(CTRL, ENABLE | (n == 32 ? N_SEL : 8'h00));
        written_us = now_us();
        expect_lock(n, written_us, $sformatf("N = %0d", n));

        // Hold lock for 20 us
        wait_lock(1'b0, 20.0, held);
        check(!held, $sformatf("N = %0d: lock fell at %.2f us", n, now_us()));
    endtask

    task automatic case_no_band();
        bit reached;
        logic [7:0] value;
        reset_logic();
        for (int n = 31; n <= 32; n++) begin
            write_reg(CTRL, ENABLE | (n == 32 ? N_SEL : 8'h00));
            repeat (2) @(negedge clk_logic);
            wait_idle(LOCK_LIMIT_US, reached);
            check(reached, $sformatf("N = %0d: the sequence did not end", n));
            read_reg(STATUS, value);
            $display("logic_tb: N = %0d: STATUS %b at %.2f us", n, value, now_us());
            check(value[NO_BAND] && !value[LOCK], $sformatf("N = %0d: STATUS %b without NO_BAND", n, value));
            check(!model.pfd_en, $sformatf("N = %0d: the loop was closed with no band", n));
            read_reg(BAND, value);
            check(value == 8'(block_params::get_int($sformatf("expect_band_n%0d", n))),
                  $sformatf("N = %0d: BAND %0d, not the nearest band", n, value));
        end
    endtask

    task automatic case_cal_fail();
        real written_us;
        bit reached;
        logic [7:0] value;
        reset_logic();
        write_reg(CTRL, ENABLE);
        written_us = now_us();
        fork : calibration
            @(posedge model.pfd_en);
            #(LOCK_LIMIT_US * 1000.0);
        join_any
        disable calibration;
        check(model.pfd_en, "the loop was not closed after the calibration");
        read_reg(STATUS, value);
        check(value[CAL_FAIL], $sformatf("STATUS %b without CAL_FAIL", value));
        read_reg(CODE, value);
        check(value == 8'(block_params::get_int("expect_code_n31")),
              $sformatf("CODE %0d, not the clamped %0d", value, block_params::get_int("expect_code_n31")));
        check(model.code == 5'(block_params::get_int("expect_code_n31")), "the clamped code is not applied");
        wait_lock(1'b1, LOCK_LIMIT_US - (now_us() - written_us), reached);
        check(reached, "no lock with the clamped code");
        $display("logic_tb: CAL_FAIL with code %0d, lock %0d at %.2f us", model.code, lock, now_us() - written_us);
    endtask

    // Stop fb while locked, and either relock on its own or stay down until auto_relock is set
    task automatic case_relock(input bit automatic_relock);
        real stopped_us;
        real written_us;
        bit reached;
        logic [7:0] value;
        reset_logic();
        write_reg(CTRL, ENABLE | (automatic_relock ? AUTO_RELOCK : 8'h00));
        expect_lock(31, now_us(), "first lock");

        stop_fb = 1'b1;
        stopped_us = now_us();
        wait_lock(1'b0, LOSS_LIMIT_US, reached);
        check(reached, "lock stayed high with fb stopped");
        $display("logic_tb: fb stopped, lock fell after %.2f us", now_us() - stopped_us);
        @(negedge clk_logic);
        stop_fb = 1'b0;
        read_reg(STATUS, value);
        check(value[LOSS_OF_LOCK], $sformatf("STATUS %b without loss of lock", value));

        if (automatic_relock) begin
            check(model.force_mid && !model.pfd_en && value[BUSY], "the sequence did not restart");
            expect_lock(31, stopped_us, "relock");
            read_reg(STATUS, value);
            check(value[LOSS_OF_LOCK], "loss of lock was not kept after the relock");
        end else begin
            check(model.pfd_en && !model.force_mid && !value[BUSY], "the loop did not stay closed");
            wait_lock(1'b1, 20.0, reached);
            check(!reached, "lock rose with auto_relock off");
            write_reg(CTRL, ENABLE | AUTO_RELOCK);
            written_us = now_us();
            expect_lock(31, written_us, "relock after setting auto_relock");
        end
    endtask

    // Change N while locked, with auto_relock off and then on
    task automatic case_n_sel_write();
        real written_us;
        reset_logic();
        write_reg(CTRL, ENABLE);
        expect_lock(31, now_us(), "N = 31");

        for (int step = 0; step < 2; step++) begin
            int n = step == 0 ? 32 : 31;
            @(negedge clk_logic);
            reg_addr = CTRL;
            reg_wdata = ENABLE | (n == 32 ? N_SEL : 8'h00) | (step == 1 ? AUTO_RELOCK : 8'h00);
            reg_we = 1'b1;
            written_us = now_us();
            @(negedge clk_logic);
            reg_we = 1'b0;
            check(!lock, $sformatf("N = %0d: lock still high one cycle after the write", n));
            check(!model.pfd_en && model.force_mid, $sformatf("N = %0d: the loop was not opened and forced", n));
            expect_lock(n, written_us, $sformatf("N = %0d after the write", n));
        end
    endtask

    // Run the self-test while locked, and keep lock high through the flags it raises
    task automatic case_selftest(input int n, input bit dead_monitor);
        bit reached;
        bit dropped;
        logic [7:0] value;
        flag_up_stuck_low = dead_monitor;
        reset_logic();
        write_reg(CTRL, ENABLE | (n == 32 ? N_SEL : 8'h00));
        expect_lock(n, now_us(), $sformatf("N = %0d", n));
        repeat (100) @(posedge clk_logic);

        write_reg(CTRL, ENABLE | (n == 32 ? N_SEL : 8'h00) | SELFTEST_START);
        dropped = 1'b0;
        fork : selftest
            wait_idle(SELFTEST_LIMIT_US, reached);
            @(negedge lock) dropped = 1'b1;
        join_any
        disable selftest;
        check(!dropped, "lock fell during the self-test");
        check(reached, "the self-test did not end");
        read_reg(STATUS, value);
        $display("logic_tb: self-test at N = %0d ended at %.2f us, STATUS %b", n, now_us(), value);
        $display("logic_tb: count %0d, late flag %0d, early flag %0d, quiet wait timed out %0d", model.digital.count,
                 model.digital.selftest.late_flagged, model.digital.selftest.early_flagged,
                 model.digital.selftest.timed_out);
        if (dead_monitor)
            check(value[SELFTEST_FAIL] && !value[SELFTEST_PASS], "the self-test passed with flag_up stuck low");
        else
            check(value[SELFTEST_PASS] && !value[SELFTEST_FAIL], "the self-test failed on a good monitor");
        check(value[LOCK], "lock is low after the self-test");
    endtask

    // Enter override from reset, as the transistor runs do
    task automatic enter_override(input int band, input int code, output real written_us);
        bit early;
        reset_logic();
        write_reg(BAND, 8'(band));
        write_reg(CODE, 8'(code));
        @(negedge clk_logic);
        reg_addr = CTRL;
        reg_wdata = ENABLE | OVERRIDE | AUTO_RELOCK;
        reg_we = 1'b1;
        written_us = now_us();
        @(negedge clk_logic);
        reg_we = 1'b0;
        early = 1'b0;
        for (int cycle = 1; cycle < ENTRY_CYCLES && !early; cycle++) begin
            early = model.pfd_en;
            check(!model.force_mid, "vctrl was forced on entry to override");
            @(negedge clk_logic);
        end
        check(model.pfd_en, $sformatf("pfd_en not high %0d cycles after the write", ENTRY_CYCLES));
        check(model.band == 3'(band) && model.code == 5'(code), "override did not apply BAND and CODE");
    endtask

    task automatic case_override_stopped_fb();
        real written_us;
        real stopped_us;
        bit reached;
        logic [7:0] value;
        enter_override(block_params::get_int("expect_band_n31"), block_params::get_int("expect_code_n31"),
                       written_us);
        expect_lock(31, written_us, "override");

        stop_fb = 1'b1;
        stopped_us = now_us();
        wait_lock(1'b0, LOSS_LIMIT_US, reached);
        check(reached, "lock stayed high in override with fb stopped");
        $display("logic_tb: fb stopped, lock fell after %.2f us", now_us() - stopped_us);
        repeat (2) @(negedge clk_logic);
        read_reg(STATUS, value);
        check(value[LOSS_OF_LOCK] && value[BUSY] && model.force_mid && !model.pfd_en,
              $sformatf("the sequence did not restart, STATUS %b", value));
        stop_fb = 1'b0;
        expect_lock(31, stopped_us, "override relock");
    endtask

    // Write BAND and CODE under override, which must drop lock and relock through a forced start
    task automatic case_override_writes();
        real written_us;
        int band = block_params::get_int("expect_band_n31");
        int code = block_params::get_int("expect_code_n31");
        enter_override(band, code, written_us);
        expect_lock(31, written_us, "override");

        for (int step = 0; step < 2; step++) begin
            bit reached;
            @(negedge clk_logic);
            reg_addr = step == 0 ? CODE : BAND;
            reg_wdata = step == 0 ? 8'(code + 1) : 8'(band);
            reg_we = 1'b1;
            written_us = now_us();
            @(negedge clk_logic);
            reg_we = 1'b0;
            check(!lock && !model.pfd_en && model.force_mid,
                  $sformatf("write %0d: lock, PFD and forcing not changed one cycle after the write", step + 1));
            wait_lock(1'b1, LOCK_LIMIT_US, reached);
            check(reached, $sformatf("write %0d: no lock within %.0f us", step + 1, LOCK_LIMIT_US));
            $display("logic_tb: write %0d: lock %.2f us after it, band %0d, code %0d", step + 1,
                     now_us() - written_us, model.band, model.code);
            check(model.band == 3'(band) && model.code == 5'(code + 1), "the written settings are not applied");
        end
    endtask

    // Run the case named on the command line
    initial begin
        string params;
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic_tb: no +case= given");
        if ($value$plusargs("params=%s", params))
            $display("logic_tb: case %s, parameters %s", case_name, params);
        else
            $display("logic_tb: case %s, no model parameters", case_name);
        #1;
        watching = params != "";

        case (case_name)
            "lock_n31": case_lock(31);
            "lock_n32": case_lock(32);
            "no_band": case_no_band();
            "cal_fail": case_cal_fail();
            "relock_auto": case_relock(1'b1);
            "relock_manual": case_relock(1'b0);
            "n_sel_write": case_n_sel_write();
            "selftest_tt", "selftest_ss", "selftest_ss_lead": case_selftest(31, 1'b0);
            "selftest_ff": case_selftest(32, 1'b0);
            "selftest_dead_monitor": case_selftest(31, 1'b1);
            "override_stopped_fb": case_override_stopped_fb();
            "override_writes": case_override_writes();
            "counter_201": unit.counter_case(1000.0 / 201.0, 1.3, 6);
            // Run fb at 232.25 MHz, 464.5 edges a gate, so that the first count can be odd
            "counter_232": unit.counter_case(1000.0 / 232.25, 1.0, 4);
            "code_arithmetic": unit.code_case();
            default: $fatal(1, "logic_tb: unknown case %s", case_name);
        endcase

        // Report the case
        if (watching)
            check_rules();
        failures += unit.failures;
        if (failures == 0)
            $display("case %s: pass", case_name);
        else
            $display("case %s: miss, %0d failed checks", case_name, failures);
        $display("failures = %0d", failures);
        $display("cases = 1");
        $finish;
    end

endmodule
