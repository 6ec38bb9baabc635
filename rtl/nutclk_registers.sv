module nutclk_registers (
  input  logic              clk,
  input  logic              reset_n,
  input  logic [2:0]        reg_addr,
  input  logic [7:0]        reg_wdata,
  input  logic              reg_wr,
  output logic [7:0]        reg_rdata,

  output logic              enable,
  output logic              auto_relock,
  output logic [2:0]        nsel,
  output logic              band_override,
  output logic [3:0]        band,
  output logic              trim_override,
  output logic [5:0]        code,
  output logic              restart,

  input  logic [3:0]        band_used,
  input  logic [5:0]        code_used,
  input  logic              locked,
  input  logic              lost_event,
  input  logic              miss_event,
  input  logic              cal_done,
  input  logic              cal_error,
  input  logic              busy,
  input  logic signed [10:0] dcount
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] PTRIM = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] KCOUNT = 3'd4;

  logic       lost;
  logic       missed;
  logic [7:0] kcount;

  // nsel above 4 has no divider setting, so such a CTRL write is dropped whole
  assign restart = reg_wr && reg_addr == CTRL && reg_wdata[4:2] <= 3'd4;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable <= 1'b1;
      auto_relock <= 1'b0;
      nsel <= 3'd4;
      band_override <= 1'b0;
      band <= 4'd8;
      trim_override <= 1'b0;
      code <= 6'd32;
      lost <= 1'b0;
      missed <= 1'b0;
    end else begin
      if (restart) begin
        enable <= reg_wdata[0];
        auto_relock <= reg_wdata[1];
        nsel <= reg_wdata[4:2];
      end
      if (reg_wr && reg_addr == BAND) begin
        band <= reg_wdata[3:0];
        band_override <= reg_wdata[4];
      end
      if (reg_wr && reg_addr == PTRIM) begin
        code <= reg_wdata[5:0];
        trim_override <= reg_wdata[6];
      end
      if (lost_event)
        lost <= 1'b1;
      else if (reg_wr && reg_addr == STATUS && reg_wdata[1])
        lost <= 1'b0;
      if (miss_event)
        missed <= 1'b1;
      else if (reg_wr && reg_addr == STATUS && reg_wdata[5])
        missed <= 1'b0;
    end

  // kcount saturates at the 8-bit signed range
  always_comb
    if (dcount > 11'sd127)
      kcount = 8'd127;
    else if (dcount < -11'sd128)
      kcount = 8'h80;
    else
      kcount = dcount[7:0];

  always_comb
    case (reg_addr)
      CTRL:    reg_rdata = {3'b000, nsel, auto_relock, enable};
      BAND:    reg_rdata = {3'b000, band_override, band_used};
      PTRIM:   reg_rdata = {1'b0, trim_override, code_used};
      STATUS:  reg_rdata = {2'b00, missed, busy, cal_error, cal_done, lost, locked};
      KCOUNT:  reg_rdata = kcount;
      default: reg_rdata = 8'h00;
    endcase

endmodule
