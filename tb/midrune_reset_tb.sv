`timescale 1ns/1ps
// Midrune reset test
module midrune_reset_tb;

  localparam real T_REF = 8.0;
  localparam int  OUTPUT_BITS = 37;

  // Every input driven, reset not yet asserted, so the flops start unknown
  logic       REF = 1'b0;
  logic       RST_N = 1'b1;
  logic       STANDBY = 1'b0;
  logic [3:0] REG_ADDR = 4'd0;
  logic [7:0] REG_WDATA = 8'd0;
  logic       REG_WE = 1'b0;
  logic       REG_RE = 1'b0;
  logic       CMP = 1'b0;
  logic       DIV = 1'b0;

  wire [7:0] REG_RDATA;
  wire       LOCK, CAL_FAIL, DAC_EN, DAC_DRIVE, CP_EN, CP_HIZ, PFD_RSTN, VCO_EN, DIV_RSTN, BIAS_EN;
  wire [3:0] BANK, DAC;
  wire [2:0] ICP;
  wire [6:0] TRK;
  wire       TRK_BYPASS;

  midrune_ctrl dut (
    .REF(REF), .RST_N(RST_N), .STANDBY(STANDBY), .REG_ADDR(REG_ADDR), .REG_WDATA(REG_WDATA),
    .REG_WE(REG_WE), .REG_RE(REG_RE), .CMP(CMP), .DIV(DIV), .REG_RDATA(REG_RDATA), .LOCK(LOCK), .CAL_FAIL(CAL_FAIL),
    .BANK(BANK), .DAC(DAC), .DAC_EN(DAC_EN), .DAC_DRIVE(DAC_DRIVE), .ICP(ICP), .CP_EN(CP_EN),
    .CP_HIZ(CP_HIZ), .PFD_RSTN(PFD_RSTN), .VCO_EN(VCO_EN), .DIV_RSTN(DIV_RSTN), .BIAS_EN(BIAS_EN),
    .TRK(TRK), .TRK_BYPASS(TRK_BYPASS)
  );

  wire [OUTPUT_BITS-1:0] outputs = {REG_RDATA, LOCK, CAL_FAIL, BANK, DAC, DAC_EN, DAC_DRIVE, ICP,
                                    CP_EN, CP_HIZ, PFD_RSTN, VCO_EN, DIV_RSTN, BIAS_EN, TRK, TRK_BYPASS};

  always #(T_REF / 2) REF = ~REF;
  always #(T_REF * 0.55) DIV = ~DIV;
  always #(T_REF * 1.3) CMP = ~CMP;

  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
    int count;
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  int unknowns = 0;
  int early_unknowns = 0;
  int samples = 0;

  initial begin
    // Run a few cycles with no reset
    repeat (20) begin
      #1.0;
      early_unknowns += unknown_bits(outputs);
    end
    $display("unknown output bits before reset: %0d", early_unknowns);

    // Assert reset between edges and sample every nanosecond across every address
    #0.3;
    RST_N = 1'b0;
    #0.5;
    for (int step = 0; step < 64; step++) begin
      REG_ADDR = step[3:0];
      #1.0;
      unknowns += unknown_bits(outputs);
      samples++;
    end
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test finished");
    $finish;
  end

endmodule
