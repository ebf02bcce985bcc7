// Midrune cosimulation wrapper

// d_cosim takes one packed input and one packed output of up to 32 bits each, MSB first.
// The bench in benches/loop.py lists its nodes in the same order, so change both together.
module midrune_cosim (
  input  wire [17:0] inputs,
  output wire [31:0] outputs
);

  wire       REF;
  wire       RST_N;
  wire       STANDBY;
  wire [3:0] REG_ADDR;
  wire [7:0] REG_WDATA;
  wire       REG_WE;
  wire       REG_RE;
  wire       CMP;
  wire       DIV;

  wire [7:0] REG_RDATA;
  wire       LOCK;
  wire       CAL_FAIL;
  wire [3:0] BANK;
  wire [3:0] DAC;
  wire       DAC_EN;
  wire       DAC_DRIVE;
  wire [2:0] ICP;
  wire       CP_EN;
  wire       CP_HIZ;
  wire       PFD_RSTN;
  wire       VCO_EN;
  wire       DIV_RSTN;
  wire       BIAS_EN;
  wire [6:0] TRK;
  wire       TRK_BYPASS;

  // Unpack the inputs
  assign {REF, RST_N, STANDBY, REG_ADDR, REG_WDATA, REG_WE, CMP, DIV} = inputs;

  // Hold REG_RE high, because the packed input has no read strobe. The address on the bus is
  // then read every cycle, and COUNT_HIGH returns the nibble of the last cycle on COUNT_LOW.
  assign REG_RE = 1'b1;

  // Pack the outputs
  // Only three bits of REG_RDATA fit beside TRK. They are the STATUS bits that have no pin of
  // their own: TRK_LIMIT (bit 6), IN_STANDBY (bit 4) and LOL (bit 1), valid while the bus
  // address rests on STATUS.
  assign outputs = {REG_RDATA[6], REG_RDATA[4], REG_RDATA[1], LOCK, CAL_FAIL, BANK, DAC, DAC_EN, DAC_DRIVE,
                    ICP, CP_EN, CP_HIZ, PFD_RSTN, VCO_EN, DIV_RSTN, BIAS_EN, TRK, TRK_BYPASS};

  midrune_ctrl ctrl (
    .REF(REF), .RST_N(RST_N), .STANDBY(STANDBY),
    .REG_ADDR(REG_ADDR), .REG_WDATA(REG_WDATA), .REG_WE(REG_WE), .REG_RE(REG_RE), .REG_RDATA(REG_RDATA),
    .CMP(CMP), .DIV(DIV),
    .LOCK(LOCK), .CAL_FAIL(CAL_FAIL),
    .BANK(BANK), .DAC(DAC), .DAC_EN(DAC_EN), .DAC_DRIVE(DAC_DRIVE),
    .ICP(ICP), .CP_EN(CP_EN), .CP_HIZ(CP_HIZ), .PFD_RSTN(PFD_RSTN),
    .VCO_EN(VCO_EN), .DIV_RSTN(DIV_RSTN), .BIAS_EN(BIAS_EN), .TRK(TRK), .TRK_BYPASS(TRK_BYPASS)
  );

endmodule
