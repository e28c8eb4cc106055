// Lock sequencer: band search, trim calibration, FLL and tracking, with time-outs.
module rx_lock_seq #(
    parameter int RESET_CYCLES     = 4096,   // capacitor settling at VREF
    parameter int TARGET_COUNT     = 16384,  // count at 4.000 GHz
    parameter int HANDOVER_LIMIT   = 4,      // count error for TRACK and LOCKED
    parameter int BAND_COUNT_LIMIT = 5,
    parameter int FLL_COUNT_LIMIT  = 12,
    parameter int PUMP_LIMIT       = 1024    // longest FUP or FDN pulse in wclk cycles
) (
    input  logic               wclk,
    input  logic               wclk_reset_n,
    input  logic               run,

    // frequency count
    output logic               count_start,
    input  logic               count_done,
    input  logic               count_lost,
    input  logic        [15:0] count,

    // trim search
    output logic               calibrate,
    input  logic               calibration_done,
    input  logic               calibration_failed,
    input  logic        [ 2:0] calibration_trim,
    input  logic               calibration_pulse,
    input  logic               calibration_lfrst,

    // centring
    input  logic               centring,         // register enable
    input  logic               centred,          // cmp changed between two centring decisions
    output logic               centre,           // centring decisions run

    // settings
    input  logic        [15:0] fll_gain,         // wclk cycles per count, 4 fraction bits
    input  logic        [15:0] lock_limit,

    // loop controls
    output logic        [ 2:0] state,
    output logic        [ 2:0] band,
    output logic        [ 2:0] trim,
    output logic        [ 1:0] mode,
    output logic               lfrst,
    output logic               crst,
    output logic               fup,
    output logic               fdn,
    output logic               locked,
    output logic signed [15:0] count_error,

    // events
    output logic               ref_lost_event,
    output logic               cal_fail_event,
    output logic               fll_timeout_event,
    output logic               lock_lost_event,
    output logic               band_timeout_event,
    output logic               restart_event
);

  // ENCODINGS
  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] CAL = 3'd2;
  localparam logic [2:0] FLL = 3'd3;
  localparam logic [2:0] TRACK = 3'd4;

  localparam logic [1:0] WAIT = 2'd0;
  localparam logic [1:0] COUNT = 2'd1;
  localparam logic [1:0] DECIDE = 2'd2;
  localparam logic [1:0] MULTIPLY = 2'd3;

  localparam logic [1:0] MODE_PD = 2'b00;
  localparam logic [1:0] MODE_FLL = 2'b01;
  localparam logic [1:0] MODE_CAL = 2'b10;
  localparam logic [1:0] MODE_HOLD = 2'b11;

  localparam logic [2:0] START_CODE = 3'd4;

  localparam int TIMER_WIDTH = $clog2(RESET_CYCLES > PUMP_LIMIT ? RESET_CYCLES : PUMP_LIMIT);
  localparam int PUMP_WIDTH = $clog2(PUMP_LIMIT + 1);
  localparam int BAND_COUNT_WIDTH = $clog2(BAND_COUNT_LIMIT + 1);
  localparam int FLL_COUNT_WIDTH = $clog2(FLL_COUNT_LIMIT + 1);
  localparam logic [TIMER_WIDTH-1:0] RESET_LAST = TIMER_WIDTH'(RESET_CYCLES - 1);
  localparam logic signed [16:0] TARGET = 17'(TARGET_COUNT);
  localparam logic [15:0] HANDOVER = 16'(HANDOVER_LIMIT);
  localparam logic [BAND_COUNT_WIDTH-1:0] BAND_COUNTS_LAST = BAND_COUNT_WIDTH'(BAND_COUNT_LIMIT);
  localparam logic [FLL_COUNT_WIDTH-1:0] FLL_COUNTS_LAST = FLL_COUNT_WIDTH'(FLL_COUNT_LIMIT);
  localparam logic [31:0] PUMP_MOST = PUMP_LIMIT;

  logic [1:0]             phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             trim_kept;
  logic                   count_within;    // a count in TRACK within the hand-over limit

  // COUNT ERROR
  logic signed [16:0] difference;
  logic        [15:0] magnitude;
  logic               within_handover;
  logic               negative;

  assign difference = $signed({1'b0, count}) - TARGET;
  assign within_handover = magnitude <= HANDOVER;
  assign negative = count_error[15];

  // BAND SEARCH
  // A binary search from bit 2 down, then one more count of the nearest band's
  // neighbour towards 4 GHz when that neighbour has not been counted yet.
  logic [2:0]  search_bit;
  logic [7:0]  counted;
  logic        nearest_valid;
  logic [2:0]  nearest_band;
  logic [15:0] nearest_distance;
  logic        nearest_fast;
  logic [BAND_COUNT_WIDTH-1:0] band_counts;

  logic        fast;
  logic        closer;
  logic [2:0]  best_band;
  logic [15:0] best_distance;
  logic        best_fast;
  logic [7:0]  counted_next;
  logic [2:0]  search_band;
  logic [2:0]  search_next_bit;
  logic        searching;
  logic [2:0]  neighbour;
  logic        neighbour_exists;
  logic        need_neighbour;

  always_comb begin
    fast          = !negative;
    closer        = !nearest_valid || magnitude < nearest_distance;
    best_band     = closer ? band : nearest_band;
    best_distance = closer ? magnitude : nearest_distance;
    best_fast     = closer ? fast : nearest_fast;
    counted_next  = counted | (8'd1 << band);

    search_band     = fast ? band & ~search_bit : band;
    search_next_bit = search_bit >> 1;
    searching       = search_next_bit != 3'd0;

    neighbour        = best_fast ? best_band - 3'd1 : best_band + 3'd1;
    neighbour_exists = best_fast ? best_band != 3'd0 : best_band != 3'd7;
    need_neighbour   = !searching && neighbour_exists && !counted_next[neighbour]
                       && best_distance != 16'd0;
  end

  // FLL STEP
  // Halve the gain when the error changes sign, because the ring overshot at a
  // local gain above the one the default was sized for. Double it, up to the
  // default, when the error kept its sign but did not shrink by half, because
  // leakage on the floating capacitor then outweighs a pump that has been
  // halved too far. The pump length is multiplied out by shift and add over
  // 16 cycles, to keep a multiplier off the wclk path.
  logic [15:0] gain;
  logic        have_previous;
  logic        previous_negative;
  logic [15:0] previous_magnitude;
  logic        sluggish;
  logic [16:0] doubled;
  logic [FLL_COUNT_WIDTH-1:0] fll_counts;
  logic [31:0] product;
  logic [15:0] multiplier;
  logic [4:0]  multiply_steps;

  logic        sign_change;
  logic [15:0] step_gain;
  logic [31:0] rounded;
  logic [PUMP_WIDTH-1:0] pump_cycles;

  always_comb begin
    sign_change = have_previous && (negative != previous_negative);
    sluggish    = have_previous && !sign_change && magnitude > (previous_magnitude >> 1);
    doubled     = {gain, 1'b0};
    if (sign_change && gain > 16'd1) step_gain = gain >> 1;
    else if (sluggish && gain < fll_gain) step_gain = doubled > {1'b0, fll_gain} ? fll_gain : doubled[15:0];
    else step_gain = gain;
    rounded     = (product + 32'd8) >> 4;
    if (rounded > PUMP_MOST) pump_cycles = PUMP_WIDTH'(PUMP_LIMIT);
    else if (rounded == 32'd0) pump_cycles = PUMP_WIDTH'(1);
    else pump_cycles = PUMP_WIDTH'(rounded);
  end

  // RESTARTS
  logic reference_lost;
  logic band_timeout;
  logic fll_timeout;
  logic lock_lost;
  logic restart;

  always_comb begin
    reference_lost = phase == COUNT && count_done && count_lost
                     && (state == BAND || state == FLL || state == TRACK);
    // The search ends within four counts for any set of counts, so this
    // limit is a guard only.
    band_timeout   = state == BAND && phase == DECIDE && need_neighbour
                     && band_counts == BAND_COUNTS_LAST;
    fll_timeout    = state == FLL && phase == DECIDE && !within_handover
                     && fll_counts == FLL_COUNTS_LAST;
    lock_lost      = state == TRACK && phase == DECIDE && magnitude > lock_limit;
    restart        = reference_lost || band_timeout || fll_timeout || lock_lost;
  end

  // SEQUENCE
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      state             <= RESET;
      phase             <= WAIT;
      timer             <= RESET_LAST;
      band              <= START_CODE;
      trim_kept         <= START_CODE;
      fup               <= 1'b0;
      fdn               <= 1'b0;
      locked            <= 1'b0;
      count_within      <= 1'b0;
      calibrate         <= 1'b0;
      count_start       <= 1'b0;
      count_error       <= '0;
      magnitude         <= '0;
      search_bit        <= '0;
      counted           <= '0;
      nearest_valid     <= 1'b0;
      nearest_band      <= START_CODE;
      nearest_distance  <= '0;
      nearest_fast      <= 1'b0;
      band_counts       <= '0;
      gain              <= '0;
      have_previous     <= 1'b0;
      previous_negative <= 1'b0;
      previous_magnitude <= '0;
      fll_counts        <= '0;
      product           <= '0;
      multiplier        <= '0;
      multiply_steps    <= '0;
    end else if (!run || restart) begin
      state        <= RESET;
      phase        <= WAIT;
      timer        <= RESET_LAST;
      band         <= START_CODE;
      trim_kept    <= START_CODE;
      fup          <= 1'b0;
      fdn          <= 1'b0;
      locked       <= 1'b0;
      count_within <= 1'b0;
      calibrate    <= 1'b0;
      count_start  <= 1'b0;
    end else begin
      count_start <= 1'b0;

      // Every count ends in one DECIDE cycle with its error registered.
      if (phase == COUNT && count_done) begin
        phase       <= DECIDE;
        count_error <= $signed(difference[15:0]);
        magnitude   <= 16'($unsigned(difference[16] ? -difference : difference));
      end

      case (state)
        RESET: begin
          if (timer == '0) begin
            state         <= BAND;
            phase         <= COUNT;
            count_start   <= 1'b1;
            band          <= START_CODE;
            search_bit    <= 3'b100;
            counted       <= '0;
            nearest_valid <= 1'b0;
            band_counts   <= '0;
          end else timer <= timer - 1'b1;
        end

        BAND: begin
          if (phase == COUNT && count_done) band_counts <= band_counts + 1'b1;

          if (phase == DECIDE) begin
            counted          <= counted_next;
            nearest_valid    <= 1'b1;
            nearest_band     <= best_band;
            nearest_distance <= best_distance;
            nearest_fast     <= best_fast;
            search_bit       <= search_next_bit;

            if (searching || need_neighbour) begin
              phase       <= COUNT;
              count_start <= 1'b1;
              band        <= searching ? search_band | search_next_bit : neighbour;
            end else begin
              state     <= CAL;
              phase     <= WAIT;
              band      <= best_band;
              calibrate <= 1'b1;
            end
          end
        end

        CAL: begin
          if (calibration_done) begin
            state             <= FLL;
            phase             <= COUNT;
            count_start       <= 1'b1;
            calibrate         <= 1'b0;
            trim_kept         <= calibration_trim;
            gain              <= fll_gain;
            have_previous     <= 1'b0;
            fll_counts        <= '0;
          end
        end

        FLL: begin
          if (phase == COUNT && count_done) fll_counts <= fll_counts + 1'b1;

          if (phase == DECIDE) begin
            if (within_handover) begin
              state        <= TRACK;
              phase        <= COUNT;
              count_start  <= 1'b1;
              count_within <= 1'b0;
            end else begin
              phase             <= MULTIPLY;
              gain              <= step_gain;
              have_previous     <= 1'b1;
              previous_negative <= negative;
              previous_magnitude <= magnitude;
              product           <= '0;
              multiplier        <= step_gain;
              multiply_steps    <= '0;
            end
          end

          if (phase == MULTIPLY) begin
            if (multiply_steps == 5'd16) begin
              phase <= WAIT;
              timer <= TIMER_WIDTH'(pump_cycles - 1'b1);
              fup   <= negative;
              fdn   <= !negative;
            end else begin
              product        <= (product << 1) + (multiplier[15] ? 32'(magnitude) : 32'd0);
              multiplier     <= multiplier << 1;
              multiply_steps <= multiply_steps + 5'd1;
            end
          end

          if (phase == WAIT) begin
            if (timer == '0) begin
              phase       <= COUNT;
              count_start <= 1'b1;
              fup         <= 1'b0;
              fdn         <= 1'b0;
            end else timer <= timer - 1'b1;
          end
        end

        // LOCKED waits for the centring path to bring the capacitor back to
        // VREF, where the trim was found, so the count alone is not enough.
        TRACK: begin
          if (phase == DECIDE) begin
            phase       <= COUNT;
            count_start <= 1'b1;
            if (within_handover) count_within <= 1'b1;
          end
          if (count_within && (centred || !centring)) locked <= 1'b1;
        end

        default: state <= RESET;
      endcase
    end
  end

  // EVENTS
  // Events are taken from the same cycle as the restart, so a sticky flag is
  // set on the edge at which the state returns to RESET.
  assign ref_lost_event     = run && reference_lost;
  assign cal_fail_event     = run && state == CAL && calibration_done && calibration_failed;
  assign fll_timeout_event  = run && fll_timeout;
  assign lock_lost_event    = run && lock_lost;
  assign band_timeout_event = run && band_timeout;
  assign restart_event      = run && restart;

  // LOOP CONTROLS
  assign crst   = state == RESET;
  assign centre = state == TRACK && centring;

  always_comb begin
    case (state)
      CAL: begin
        trim  = calibration_trim;
        mode  = calibration_pulse ? MODE_CAL : MODE_HOLD;
        lfrst = calibration_lfrst;
      end
      FLL: begin
        trim  = trim_kept;
        mode  = MODE_FLL;
        lfrst = 1'b0;
      end
      TRACK: begin
        trim  = trim_kept;
        mode  = MODE_PD;
        lfrst = 1'b0;
      end
      default: begin
        trim  = trim_kept;
        mode  = MODE_HOLD;
        lfrst = 1'b1;
      end
    endcase
  end

endmodule
