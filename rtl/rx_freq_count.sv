// Frequency count of the word clock against the reference, bounded in word clock cycles.
module rx_freq_count #(
    parameter int WINDOW_CYCLES = 4096,  // reference cycles in one count
    parameter int BOUND_CYCLES  = 32768  // word clock cycles before a count runs out
) (
    input  logic        wclk,
    input  logic        wclk_reset_n,
    input  logic        refclk,
    input  logic        refclk_reset_n,
    input  logic        start,
    output logic        done,
    output logic        lost,
    output logic [15:0] count
);

  localparam logic [15:0] LAST_CYCLE = 16'(BOUND_CYCLES - 1);
  localparam int EDGE_WIDTH = $clog2(WINDOW_CYCLES);
  localparam logic [EDGE_WIDTH-1:0] LAST_EDGE = EDGE_WIDTH'(WINDOW_CYCLES - 1);

  // REFERENCE TOGGLE
  logic reference_toggle;

  always_ff @(posedge refclk or negedge refclk_reset_n) begin
    if (!refclk_reset_n) reference_toggle <= 1'b0;
    else reference_toggle <= !reference_toggle;
  end

  // REFERENCE CROSSING
  logic toggle_meta;
  logic toggle_sync;
  logic toggle_last;

  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
    end else begin
      toggle_meta <= reference_toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
    end
  end

  logic reference_edge;
  assign reference_edge = toggle_sync ^ toggle_last;

  // WINDOW
  // The bound runs from the start, so a missing reference also ends the wait
  // for the edge that opens the window.
  logic        armed;
  logic        counting;
  logic [15:0] elapsed;
  logic [15:0] cycles;
  logic [EDGE_WIDTH-1:0] edges;

  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      armed    <= 1'b0;
      counting <= 1'b0;
      elapsed  <= '0;
      cycles   <= '0;
      edges    <= '0;
      done     <= 1'b0;
      lost     <= 1'b0;
      count    <= '0;
    end else begin
      done <= 1'b0;
      lost <= 1'b0;

      if (start) begin
        armed    <= 1'b1;
        counting <= 1'b0;
        elapsed  <= '0;
      end else if (armed || counting) begin
        elapsed <= elapsed + 16'd1;

        if (elapsed == LAST_CYCLE) begin
          armed    <= 1'b0;
          counting <= 1'b0;
          done     <= 1'b1;
          lost     <= 1'b1;
        end else if (armed) begin
          if (reference_edge) begin
            armed    <= 1'b0;
            counting <= 1'b1;
            cycles   <= '0;
            edges    <= '0;
          end
        end else begin
          cycles <= cycles + 16'd1;
          if (reference_edge) begin
            edges <= edges + 1'b1;
            if (edges == LAST_EDGE) begin
              counting <= 1'b0;
              done     <= 1'b1;
              count    <= cycles + 16'd1;
            end
          end
        end
      end
    end
  end

endmodule
