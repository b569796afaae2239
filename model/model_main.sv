// Model runner

module model_main;
    timeunit 1ns;
    timeprecision 1fs;
    /* verilator lint_off ZERODLY */

    localparam logic [3:0] ADDR_CTRL = 4'd0;
    localparam logic [3:0] ADDR_STATUS = 4'd1;
    localparam logic [3:0] ADDR_BAND = 4'd2;
    localparam logic [3:0] ADDR_CODE = 4'd3;

    localparam logic [7:0] ENABLE = 8'h01;
    localparam logic [7:0] N_SEL = 8'h02;
    localparam logic [7:0] AUTO_RELOCK = 8'h04;
    localparam logic [7:0] OVERRIDE = 8'h10;

    localparam real LOCK_LIMIT_S = 100e-6;
    localparam real RUN_LIMIT_S = 200e-6;
    localparam real HOLD_CHECK_S = 2e-6;

    logic rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic reg_we;
    logic [7:0] reg_rdata;
    logic lock;
    logic clk_logic;

    int count_minus = -1;
    int count_plus = -1;
    bit [1:0] gate_selects;
    bit asserts_active;
    real compared_s[$];
    real error_s[$];

    ormeld_model dut (
        .rst_n(rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .clk_logic(clk_logic),
        .stop_fb(1'b0),
        .flag_up_stuck_low(1'b0)
    );

    // Copy $realtime before scaling it, because Verilator truncates it to whole units in a product
    function automatic real now_s();
        real t_ns;
        t_ns = $realtime;
        return t_ns * 1e-9;
    endfunction

    task automatic write_register(logic [3:0] address, logic [7:0] data);
        @(negedge clk_logic);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_logic);
        reg_we = 1'b0;
    endtask

    task automatic read_register(logic [3:0] address, output logic [7:0] data);
        @(negedge clk_logic);
        reg_addr = address;
        @(negedge clk_logic);
        data = reg_rdata;
    endtask

    // Note the counts of the gain step as the monitor passes them
    always @(posedge dut.gate) gate_selects = {dut.cal_up, dut.cal_dn};

    always @(negedge dut.gate_open) begin
        if (gate_selects == 2'b01) count_minus = dut.passed_edges;
        if (gate_selects == 2'b10) count_plus = dut.passed_edges;
    end

    always @(dut.comparisons)
        if (dut.comparisons > 0) begin
            compared_s.push_back(dut.compared_ref_s);
            error_s.push_back(dut.phase_error_s);
        end

    task automatic reset_logic();
        reg_addr = '0;
        reg_wdata = '0;
        reg_we = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk_logic);
        @(negedge clk_logic);
        rst_n = 1'b1;
    endtask

    task automatic start_up(int n);
        real reset_s;
        real locked_s = -1.0;
        bit held = 1'b1;
        logic [7:0] status;
        int expect_band;
        int expect_code;
        int alt_band;
        int band;
        int code;

        reset_logic();
        reset_s = now_s();
        $display("model: reset released at %.3f us, enabling with N = %0d", reset_s * 1e6, n);
        write_register(ADDR_CTRL, ENABLE | AUTO_RELOCK | (n == 32 ? N_SEL : 8'h00));

        // wait for lock, then check that it holds
        while (locked_s < 0 && now_s() - reset_s < RUN_LIMIT_S) begin
            @(posedge clk_logic);
            if (lock) locked_s = now_s();
        end
        if (locked_s >= 0) begin
            $display("model: lock at %.3f us, holding for %.1f us", (locked_s - reset_s) * 1e6,
                     HOLD_CHECK_S * 1e6);
            while (now_s() - locked_s < HOLD_CHECK_S) begin
                @(posedge clk_logic);
                if (!lock) held = 1'b0;
            end
        end else begin
            $display("model: no lock within %.0f us", RUN_LIMIT_S * 1e6);
        end

        read_register(ADDR_STATUS, status);
        band = int'(dut.band);
        code = int'(dut.code);
        $display("lock = %0d", locked_s >= 0 && held);
        if (locked_s >= 0) $display("lock_time_us = %.3f", (locked_s - reset_s) * 1e6);
        else $display("lock_time_us = inf");
        $display("band = %0d", band);
        $display("code = %0d", code);
        $display("cal_fail = %0d", status[2]);
        $display("no_band = %0d", status[1]);
        $display("count_minus = %0d", count_minus);
        $display("count_plus = %0d", count_plus);

        expect_band = block_params::get_int($sformatf("expect_band_n%0d", n));
        expect_code = block_params::get_int($sformatf("expect_code_n%0d", n));
        // a close call: whole counts can make the search keep this band instead (-1: none)
        alt_band = block_params::get_int($sformatf("expect_band_alt_n%0d", n));
        if (alt_band >= 0 && band == alt_band) begin
            $display("model: band %0d is the close call beside band %0d", band, expect_band);
            expect_band = alt_band;
            expect_code = block_params::get_int($sformatf("expect_code_alt_n%0d", n));
        end
        lock_within_100us: assert (locked_s >= 0 && locked_s - reset_s <= LOCK_LIMIT_S && held)
            else $error("lock did not come within 100 us of reset, or did not hold");
        band_as_expected: assert (band == expect_band)
            else $error("band %0d, expected %0d", band, expect_band);
        code_within_one: assert (code >= expect_code - 1 && code <= expect_code + 1)
            else $error("code %0d, expected %0d within one", code, expect_code);
    endtask

    task automatic preset_run(int n);
        int fd;
        real stop_s = block_params::get_positive("stop_s");
        reset_logic();
        $display("model: preset run, band %0d, code %0d, phase %.1f ps, to %.3f us",
                 block_params::get_int("preset_band"), block_params::get_int("preset_code"),
                 block_params::get("preset_phase_s") * 1e12, stop_s * 1e6);
        write_register(ADDR_BAND, 8'(block_params::get_int("preset_band")));
        write_register(ADDR_CODE, 8'(block_params::get_int("preset_code")));
        write_register(ADDR_CTRL, ENABLE | OVERRIDE | (n == 32 ? N_SEL : 8'h00));
        if (stop_s > now_s()) #((stop_s - now_s()) * 1e9);

        fd = $fopen("phase_error.csv", "w");
        if (fd == 0) $fatal(1, "cannot write phase_error.csv");
        $fwrite(fd, "time_ns,error_ps\n");
        foreach (error_s[k]) $fwrite(fd, "%.4f,%.4f\n", compared_s[k] * 1e9, error_s[k] * 1e12);
        $fclose(fd);
        $display("lock = %0d", lock);
        $display("comparisons = %0d", error_s.size());
        preset_released: assert (error_s.size() > 0)
            else $error("the logic never enabled the detector, so nothing was compared");
    endtask

    initial begin
        string path;
        int n;
        bit preset;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "give the parameter file as +params=FILE");
        void'($value$plusargs("n=%d", n));
        wait (dut.params_serial > 0);
        preset = block_params::get_or("preset", 0) == 1;
        if (preset) begin
            int preset_n;
            preset_n = block_params::get_int("preset_n");
            if (n != 0 && n != preset_n) $fatal(1, "+n=%0d disagrees with preset_n %0d", n, preset_n);
            n = preset_n;
        end
        if (n != 31 && n != 32) $fatal(1, "N must be 31 or 32, not %0d (+n=31 or +n=32)", n);

        // An assertion passes this only when assertions are compiled in
        assert (1) asserts_active = 1'b1;
        if (!asserts_active) $fatal(1, "the model was built without --assert");

        if (preset) preset_run(n);
        else start_up(n);
        $finish;
    end

endmodule
