// Logic wrapper for d_cosim benches

// Behavioural bench stimulus around the real logic, never part of the product.
// vlnggen reorders the ports of its top module, so d_cosim gets one input
// vector and one output vector. The first node of each d_cosim list is the top
// bit of its vector.
module ormeld_cosim #(
    parameter int BAND = 0,
    parameter int CODE = 14,
    parameter int N_SEL = 0
) (
    input  logic [5:0]  inputs,
    output logic [16:0] outputs
);
  localparam int CTRL = 0;
  localparam int BAND_ADDR = 2;
  localparam int CODE_ADDR = 3;
  localparam logic [7:0] ENABLE = 8'h01;
  localparam logic [7:0] N_SEL_BIT = 8'h02;
  localparam logic [7:0] OVERRIDE = 8'h10;

  logic clk_logic, flag_up, flag_dn, cnt_clk, cnt_q0, cnt_q1;
  assign {clk_logic, flag_up, flag_dn, cnt_clk, cnt_q0, cnt_q1} = inputs;

  logic       rst_n = 1'b0;
  logic [3:0] step = 4'd0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  // release reset at the first clock edge, then write BAND, CODE and CTRL
  // The logic sees rst_n low at that edge and resets there.
  always_ff @(posedge clk_logic) begin
    if (step != 4'd15) step <= step + 4'd1;
    rst_n <= 1'b1;
    reg_we <= 1'b0;
    case (step)
      4'd1: begin
        reg_we <= 1'b1;
        reg_addr <= BAND_ADDR[3:0];
        reg_wdata <= 8'(BAND);
      end
      4'd2: begin
        reg_we <= 1'b1;
        reg_addr <= CODE_ADDR[3:0];
        reg_wdata <= 8'(CODE);
      end
      4'd3: begin
        reg_we <= 1'b1;
        reg_addr <= CTRL[3:0];
        reg_wdata <= ENABLE | OVERRIDE | (N_SEL != 0 ? N_SEL_BIT : 8'h00);
      end
      default: ;
    endcase
  end

  logic [7:0] reg_rdata;
  logic       lock, force_out, cal_up, cal_dn, pfd_en, gate, clear;
  logic [2:0] band;
  logic [4:0] code;
  logic [1:0] swallow;

  ormeld_logic logic_core (
      .clk(clk_logic),
      .rst_n(rst_n),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we(reg_we),
      .flag_up(flag_up),
      .flag_dn(flag_dn),
      .cnt_clk(cnt_clk),
      .cnt_q0(cnt_q0),
      .cnt_q1(cnt_q1),
      .reg_rdata(reg_rdata),
      .lock(lock),
      .band(band),
      .code(code),
      .swallow(swallow),
      .\force (force_out),
      .cal_up(cal_up),
      .cal_dn(cal_dn),
      .pfd_en(pfd_en),
      .gate(gate),
      .clear(clear)
  );

  // hold the preset state until the logic enables the detector
  // The analog blocks then see the preset band, code and divide ratio from the
  // first picosecond, as they see the preset vctrl, and moving the reference to
  // set the start phase moves no band or ratio change. The monitor stays cleared.
  logic handed_over = 1'b0;
  always_ff @(posedge clk_logic) if (pfd_en) handed_over <= 1'b1;

  logic [16:0] preset, running;
  assign preset = {3'(BAND), 5'(CODE), N_SEL != 0 ? 2'b10 : 2'b01, 4'b0000, 3'b010};
  assign running = {band, code, swallow, force_out, cal_up, cal_dn, pfd_en, gate, clear, lock};
  assign outputs = handed_over || pfd_en ? running : preset;
endmodule
