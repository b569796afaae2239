// Counter and code arithmetic cases

`timescale 1ns / 1ps

module unit_cases;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic flag_up = 1'b0;
    logic flag_dn = 1'b0;
    logic cnt_clk;
    logic cnt_q0;
    logic cnt_q1;
    logic lock;
    logic [2:0] band;
    logic [4:0] code;
    logic [1:0] swallow;
    logic force_mid;
    logic cal_up;
    logic cal_dn;
    logic pfd_en;
    logic gate;
    logic clear;
    bit clock_on = 1'b0;

    logic calc_start = 1'b0;
    logic calc_n_sel = 1'b0;
    logic [15:0] calc_minus = '0;
    logic [15:0] calc_plus = '0;
    logic calc_done;
    logic [4:0] calc_code;
    logic calc_fail;

    int failures = 0;

    ormeld_logic dut (
        .clk(clk),
        .rst_n(rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .flag_up(flag_up),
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

    fb_count_source source (
        .gate(gate),
        .clear(clear),
        .cnt_clk(cnt_clk),
        .cnt_q0(cnt_q0),
        .cnt_q1(cnt_q1)
    );

    ormeld_code_calc calc (
        .clk(clk),
        .rst_n(rst_n),
        .start(calc_start),
        .n_sel(calc_n_sel),
        .count_minus(calc_minus),
        .count_plus(calc_plus),
        .done(calc_done),
        .code(calc_code),
        .cal_fail(calc_fail)
    );

    initial begin
        wait (clock_on);
        forever #5 clk = ~clk;
    end

    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("logic_tb: check failed: %s", what);
        end
    endfunction

    task automatic read_reg(input logic [3:0] address, output logic [7:0] value);
        @(negedge clk);
        reg_addr = address;
        #1;
        value = reg_rdata;
    endtask

    task automatic write_reg(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = value;
        reg_we = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    // Count fb through the search gates and compare each count with the edges that were passed
    task automatic counter_case(input realtime period, input realtime phase, input int gates);
        logic [7:0] low;
        logic [7:0] high;
        int expected;
        int seen;
        clock_on = 1'b1;
        source.start(period, phase);
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        write_reg(4'd0, 8'h01);
        for (int index = 0; index < gates; index++) begin
            fork : one_gate
                @(posedge dut.count_done);
                #300_000;
            join_any
            disable one_gate;
            if (!dut.count_done) begin
                check(1'b0, $sformatf("gate %0d never closed", index + 1));
                break;
            end
            expected = source.counted;
            read_reg(4'd4, low);
            read_reg(4'd5, high);
            seen = {high, low};
            $display("logic_tb: gate %0d, fb edges %0d, count %0d", index + 1, expected, seen);
            check(seen == expected, $sformatf("gate %0d counted %0d of %0d edges", index + 1, seen, expected));
            if (index == 0)
                check(expected % 4 != 0, $sformatf("first gate passed %0d edges, a multiple of four", expected));
        end
        write_reg(4'd0, 8'h00);
    endtask

    // Compare the code with the rounded and clamped arithmetic
    task automatic code_row(input int minus, input int plus, input int expected_code, input bit expected_fail);
        @(negedge clk);
        calc_minus = 16'(minus);
        calc_plus = 16'(plus);
        calc_start = 1'b1;
        @(negedge clk);
        calc_start = 1'b0;
        wait (calc_done);
        @(negedge clk);
        check(calc_code == 5'(expected_code) && calc_fail == expected_fail,
              $sformatf("counts %0d and %0d gave code %0d, cal_fail %0d, not %0d and %0d",
                        minus, plus, calc_code, calc_fail, expected_code, expected_fail));
    endtask

    task automatic code_case();
        clock_on = 1'b1;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // Check rounding either side of the calibration code
        code_row(6000, 6098, 14, 0);
        code_row(6000, 6097, 14, 0);
        code_row(6000, 6096, 15, 0);
        code_row(6000, 6100, 14, 0);
        code_row(6000, 6101, 13, 0);
        code_row(5921, 6015, 15, 0);
        code_row(5942, 6033, 16, 0);
        code_row(6000, 6196, 2, 0);

        // Check both clamps and their neighbours
        code_row(6000, 6057, 31, 0);
        code_row(6000, 6056, 31, 1);
        code_row(6000, 6247, 0, 0);
        code_row(6000, 6248, 0, 1);
        code_row(0, 65535, 0, 1);

        // Check steps that did not raise the frequency
        code_row(6000, 6000, 31, 1);
        code_row(6015, 5921, 31, 1);
        code_row(100, 60, 31, 1);
        code_row(0, 1, 31, 1);
    endtask

endmodule
