// Register block on the word clock: control, manual codes, status and counters.
module rx_regs (
    input  logic               wclk,
    input  logic               wclk_reset_n,

    // register port
    input  logic        [ 3:0] address,
    input  logic               write,
    input  logic        [15:0] write_data,
    output logic        [15:0] read_data,

    // control
    output logic               enable,
    output logic               override,
    output logic               order31,
    output logic               centring,
    output logic               prbs_clear,
    output logic        [ 2:0] manual_band,
    output logic        [ 2:0] manual_trim,
    output logic        [ 1:0] manual_mode,
    output logic               manual_lfrst,
    output logic               manual_crst,
    output logic        [15:0] fll_gain,
    output logic        [15:0] lock_limit,

    // sequencer
    input  logic        [ 2:0] state,
    input  logic               locked,
    input  logic               centred,
    input  logic        [ 2:0] band,
    input  logic        [ 2:0] trim,
    input  logic signed [15:0] count_error,
    input  logic               ref_lost_event,
    input  logic               cal_fail_event,
    input  logic               fll_timeout_event,
    input  logic               lock_lost_event,
    input  logic               band_timeout_event,
    input  logic               restart_event,

    // PRBS checker
    input  logic               prbs_sync,
    input  logic        [15:0] prbs_errors
);

  // ADDRESSES
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] MANUAL = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] CODES = 4'h3;
  localparam logic [3:0] COUNT_ERROR = 4'h4;
  localparam logic [3:0] FLL_GAIN = 4'h5;
  localparam logic [3:0] LOCK_LIMIT = 4'h6;
  localparam logic [3:0] PRBS_ERRORS = 4'h7;
  localparam logic [3:0] PRBS_STATUS = 4'h8;
  localparam logic [3:0] RESTARTS = 4'h9;

  // RESET VALUES
  localparam logic [15:0] GAIN_DEFAULT = 16'd37;  // 2.3125 wclk cycles a count
  localparam logic [15:0] LIMIT_DEFAULT = 16'd32;

  logic write_control;
  logic write_status;
  logic counter_clear;

  assign write_control = write && address == CONTROL;
  assign write_status  = write && address == STATUS;
  assign counter_clear = write_control && write_data[3];

  // CONTROL AND SETTINGS
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      enable       <= 1'b1;
      override     <= 1'b0;
      order31      <= 1'b0;
      centring     <= 1'b1;
      manual_band  <= 3'd4;
      manual_trim  <= 3'd4;
      manual_mode  <= 2'b11;
      manual_lfrst <= 1'b1;
      manual_crst  <= 1'b1;
      fll_gain     <= GAIN_DEFAULT;
      lock_limit   <= LIMIT_DEFAULT;
    end else if (write) begin
      case (address)
        CONTROL: begin
          enable   <= write_data[0];
          override <= write_data[1];
          order31  <= write_data[2];
          centring <= write_data[4];
        end
        MANUAL: begin
          manual_band  <= write_data[2:0];
          manual_trim  <= write_data[5:3];
          manual_mode  <= write_data[7:6];
          manual_lfrst <= write_data[8];
          manual_crst  <= write_data[9];
        end
        FLL_GAIN:   fll_gain <= write_data;
        LOCK_LIMIT: lock_limit <= write_data;
        default: ;
      endcase
    end
  end

  // STICKY FLAGS
  // An event in the same cycle as a write of one keeps its flag set.
  logic [4:0] flags;  // BAND_TIMEOUT, LOCK_LOST, FLL_TIMEOUT, CAL_FAIL, REF_LOST
  logic [4:0] events;

  assign events = {band_timeout_event, lock_lost_event, fll_timeout_event, cal_fail_event,
                   ref_lost_event};

  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) flags <= '0;
    else flags <= (flags & ~(write_status ? write_data[8:4] : 5'd0)) | events;
  end

  // COUNTERS
  logic [15:0] restarts;

  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      restarts   <= '0;
      prbs_clear <= 1'b0;
    end else begin
      prbs_clear <= counter_clear || (write && address == PRBS_ERRORS);
      if (counter_clear || (write && address == RESTARTS)) restarts <= '0;
      else if (restart_event && restarts != 16'hffff) restarts <= restarts + 16'd1;
    end
  end

  // READ PORT
  logic [15:0] selected;

  always_comb begin
    case (address)
      CONTROL:     selected = {11'd0, centring, 1'b0, order31, override, enable};
      MANUAL:      selected = {6'd0, manual_crst, manual_lfrst, manual_mode, manual_trim, manual_band};
      STATUS:      selected = {6'd0, centred, flags, locked, state};
      CODES:       selected = {10'd0, trim, band};
      COUNT_ERROR: selected = $unsigned(count_error);
      FLL_GAIN:    selected = fll_gain;
      LOCK_LIMIT:  selected = lock_limit;
      PRBS_ERRORS: selected = prbs_errors;
      PRBS_STATUS: selected = {15'd0, prbs_sync};
      RESTARTS:    selected = restarts;
      default:     selected = '0;
    endcase
  end

  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) read_data <= '0;
    else read_data <= selected;
  end

endmodule
