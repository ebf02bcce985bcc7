// DIV edge counters
module midrune_edge_count (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        div,
  input  logic        rst_n_raw,
  output logic [11:0] rise_total,
  output logic [11:0] fall_total
);

  logic [1:0]  div_reset_chain;
  logic        div_rst_n;
  logic [11:0] rise_binary, rise_gray;
  logic [11:0] fall_binary, fall_gray;
  logic [11:0] rise_gray_ref, fall_gray_ref;

  // Release the DIV domain on its own edge
  always_ff @(posedge div or negedge rst_n_raw)
    if (!rst_n_raw) div_reset_chain <= '0;
    else            div_reset_chain <= {div_reset_chain[0], 1'b1};

  assign div_rst_n = div_reset_chain[1];

  // Count rising edges, Gray-coded at the flop outputs
  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 12'd1;
      rise_gray   <= (rise_binary + 12'd1) ^ ((rise_binary + 12'd1) >> 1);
    end

  // Count falling edges
  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_binary + 12'd1;
      fall_gray   <= (fall_binary + 12'd1) ^ ((fall_binary + 12'd1) >> 1);
    end

  // Carry both counts into the REF domain
  midrune_sync #(.WIDTH(24)) gray_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({rise_gray, fall_gray}), .q({rise_gray_ref, fall_gray_ref})
  );

  // Convert back to binary
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      rise_total <= '0;
      fall_total <= '0;
    end else begin
      rise_total <= gray_to_binary(rise_gray_ref);
      fall_total <= gray_to_binary(fall_gray_ref);
    end

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int i = 10; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

endmodule
