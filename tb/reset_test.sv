// Logic reset test

`timescale 1ns / 1ps

module reset_test;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd1;
    logic [7:0] reg_wdata = 8'h00;
    logic reg_we = 1'b0;
    logic flag_up = 1'b0;
    logic flag_dn = 1'b0;
    logic cnt_clk = 1'b1;
    logic cnt_q0 = 1'b0;
    logic cnt_q1 = 1'b0;

    logic [7:0] reg_rdata;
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

    integer unknowns = 0;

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

    always #5 clk = ~clk;

    // Count an output once if any of its bits is x or z
    localparam integer OUTPUTS = 11;
    string names [OUTPUTS] = '{"reg_rdata", "lock", "band", "code", "swallow", "force",
                               "cal_up", "cal_dn", "pfd_en", "gate", "clear"};
    logic unknown [OUTPUTS];
    logic seen [OUTPUTS];

    initial begin
        for (integer index = 0; index < OUTPUTS; index = index + 1)
            seen[index] = 1'b0;
    end

    task automatic check_all(input string stage);
        integer earlier;
        earlier = unknowns;
        unknown[0] = $isunknown(reg_rdata);
        unknown[1] = $isunknown(lock);
        unknown[2] = $isunknown(band);
        unknown[3] = $isunknown(code);
        unknown[4] = $isunknown(swallow);
        unknown[5] = $isunknown(force_mid);
        unknown[6] = $isunknown(cal_up);
        unknown[7] = $isunknown(cal_dn);
        unknown[8] = $isunknown(pfd_en);
        unknown[9] = $isunknown(gate);
        unknown[10] = $isunknown(clear);
        for (integer index = 0; index < OUTPUTS; index = index + 1) begin
            if (unknown[index] && !seen[index]) begin
                $display("reset_test: %s is unknown %s", names[index], stage);
                seen[index] = 1'b1;
                unknowns = unknowns + 1;
            end
        end
        $display("reset_test: %s, %0d new unknown outputs", stage, unknowns - earlier);
    endtask

    initial begin
        // Check in reset, then after release
        $display("reset_test: holding reset for 4 cycles");
        repeat (4) @(posedge clk);
        #1;
        check_all("in reset");

        rst_n = 1'b1;
        $display("reset_test: reset released");
        for (integer address = 0; address < 6; address = address + 1) begin
            @(negedge clk);
            reg_addr = address[3:0];
            #1;
            check_all($sformatf("after reset, reading register %0d", address));
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
