// Gearbox from two 16-bit demux words on CLK1G to one 32-bit word on WCLK.
module rx_gearbox (
    input  logic        clk1g,
    input  logic        clk1g_reset_n,
    input  logic        wclk,
    input  logic        wclk_reset_n,
    input  logic [15:0] dout,
    output logic [31:0] word
);

  // DEMUX CAPTURE
  // Capture on the falling edge of clk1g, half a period after dout changed.
  logic [15:0] earlier;
  logic [15:0] later;

  always_ff @(negedge clk1g or negedge clk1g_reset_n) begin
    if (!clk1g_reset_n) begin
      earlier <= '0;
      later   <= '0;
    end else begin
      earlier <= later;
      later   <= dout;
    end
  end

  // WORD CLOCK TRANSFER
  // wclk is clk1g divided by two, so its rising edge falls half a clk1g period
  // after the last capture and no synchroniser is needed on this crossing.
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) word <= '0;
    else word <= {later, earlier};
  end

endmodule
