// Self-synchronising PRBS7 and PRBS31 checker on the 32-bit word, bit 0 first in time.
module rx_prbs_check #(
    parameter int DROP_MISMATCHES = 8  // mismatched bits in one word that drop sync
) (
    input  logic        wclk,
    input  logic        wclk_reset_n,
    input  logic        order31,  // PRBS31, else PRBS7
    input  logic        clear,
    input  logic [31:0] word,
    output logic        sync,
    output logic [15:0] errors
);

  localparam logic [5:0] DROP = 6'(DROP_MISMATCHES);

  // history[30] is the latest bit of the previous word.
  logic [30:0] history;
  logic        order31_last;

  // PREDICTIONS
  // Each bit is the XOR of the bits order and tap places earlier. When loading,
  // those bits are the received ones; in sync, the checker's own.
  function automatic logic [31:0] predict_received(input logic [62:0] received, input logic prbs31);
    for (int index = 0; index < 32; index++) begin
      if (prbs31) predict_received[index] = received[index] ^ received[index+3];
      else predict_received[index] = received[index+24] ^ received[index+25];
    end
  endfunction

  function automatic logic [31:0] run_free(input logic [30:0] start, input logic prbs31);
    logic [62:0] sequence_bits;
    sequence_bits = {32'd0, start};
    for (int index = 0; index < 32; index++) begin
      if (prbs31) sequence_bits[index+31] = sequence_bits[index] ^ sequence_bits[index+3];
      else sequence_bits[index+31] = sequence_bits[index+24] ^ sequence_bits[index+25];
    end
    run_free = sequence_bits[62:31];
  endfunction

  function automatic logic [5:0] ones(input logic [31:0] bits);
    ones = '0;
    for (int index = 0; index < 32; index++) ones = ones + 6'(bits[index]);
  endfunction

  logic [62:0] received;
  logic [31:0] free;
  logic [31:0] wrong;
  logic [5:0]  wrong_count;
  logic        matched;

  assign received    = {word, history};
  assign free        = run_free(history, order31);
  assign wrong       = free ^ word;
  assign wrong_count = ones(wrong);
  assign matched     = predict_received(received, order31) == word && word != '0;

  // ERROR COUNT
  logic [16:0] sum;
  assign sum = {1'b0, errors} + 17'(wrong_count);

  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) errors <= '0;
    else if (clear) errors <= '0;
    else if (sync && order31 == order31_last) errors <= sum[16] ? 16'hffff : sum[15:0];
  end

  // SYNC
  // Load from the received bits whenever out of sync, so one clean word of the
  // pattern is enough to enter sync. An all-zero word is refused as a seed.
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      sync         <= 1'b0;
      history      <= '0;
      order31_last <= 1'b0;
    end else begin
      order31_last <= order31;

      if (order31 != order31_last) begin
        sync    <= 1'b0;
        history <= word[31:1];
      end else if (sync && wrong_count < DROP) begin
        history <= free[31:1];
      end else if (sync) begin
        sync    <= 1'b0;
        history <= word[31:1];
      end else begin
        sync    <= matched;
        history <= word[31:1];
      end
    end
  end

endmodule
