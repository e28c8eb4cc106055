// Centring decisions: one CUP or CDN pulse from the comparator every 256 WCLK in TRACK.
module rx_centring_ctl #(
    parameter int INTERVAL = 256  // wclk cycles between decisions
) (
    input  logic wclk,
    input  logic wclk_reset_n,
    input  logic enable,   // in TRACK with centring on
    input  logic cmp,      // synchronised, 1 when the loop capacitor is above VREF
    output logic cup,      // VFINE up, the ring runs faster
    output logic cdn,
    output logic crossed   // cmp changed between two decisions since enable rose
);

  localparam int TIMER_WIDTH = $clog2(INTERVAL);
  localparam logic [TIMER_WIDTH-1:0] INTERVAL_LAST = TIMER_WIDTH'(INTERVAL - 1);

  logic [TIMER_WIDTH-1:0] timer;
  logic                   decided;
  logic                   last_cmp;

  // DECISIONS
  // A capacitor above VREF means the detector has raised VCTRL to hold the
  // frequency, so VFINE must rise to take that part over.
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      timer    <= INTERVAL_LAST;
      decided  <= 1'b0;
      last_cmp <= 1'b0;
      crossed  <= 1'b0;
      cup      <= 1'b0;
      cdn      <= 1'b0;
    end else if (!enable) begin
      timer    <= INTERVAL_LAST;
      decided  <= 1'b0;
      last_cmp <= 1'b0;
      crossed  <= 1'b0;
      cup      <= 1'b0;
      cdn      <= 1'b0;
    end else if (timer == '0) begin
      timer    <= INTERVAL_LAST;
      decided  <= 1'b1;
      last_cmp <= cmp;
      crossed  <= crossed || (decided && cmp != last_cmp);
      cup      <= cmp;
      cdn      <= !cmp;
    end else begin
      timer <= timer - 1'b1;
      cup   <= 1'b0;
      cdn   <= 1'b0;
    end
  end

endmodule
