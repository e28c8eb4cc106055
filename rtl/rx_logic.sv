// Logic of the receive slice on the word clock: gearbox, acquisition, centring, PRBS check and registers.
module rx_logic (
    input  logic        wclk,
    input  logic        clk1g,
    input  logic        reset_n,
    input  logic        refclk,
    input  logic        cmp,
    input  logic [15:0] dout,
    input  logic [ 3:0] reg_address,
    input  logic        reg_write,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic [ 2:0] band,
    output logic [ 2:0] trim,
    output logic [ 1:0] mode,
    output logic        fup,
    output logic        fdn,
    output logic        lfrst,
    output logic        cup,
    output logic        cdn,
    output logic        crst,
    output logic [31:0] word,
    output logic        locked
);

  // RESET SYNCHRONISERS
  // Assert asynchronously, release on the domain's own capturing edge.
  logic [1:0] wclk_reset_pipe;
  logic [1:0] clk1g_reset_pipe;
  logic [1:0] refclk_reset_pipe;
  logic       wclk_reset_n;
  logic       clk1g_reset_n;
  logic       refclk_reset_n;

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) wclk_reset_pipe <= 2'b00;
    else wclk_reset_pipe <= {wclk_reset_pipe[0], 1'b1};
  end

  always_ff @(negedge clk1g or negedge reset_n) begin
    if (!reset_n) clk1g_reset_pipe <= 2'b00;
    else clk1g_reset_pipe <= {clk1g_reset_pipe[0], 1'b1};
  end

  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) refclk_reset_pipe <= 2'b00;
    else refclk_reset_pipe <= {refclk_reset_pipe[0], 1'b1};
  end

  assign wclk_reset_n   = wclk_reset_pipe[1];
  assign clk1g_reset_n  = clk1g_reset_pipe[1];
  assign refclk_reset_n = refclk_reset_pipe[1];

  // COMPARATOR SYNCHRONISER
  logic cmp_meta;
  logic cmp_sync;

  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // GEARBOX
  rx_gearbox gearbox (
      .clk1g        (clk1g),
      .clk1g_reset_n(clk1g_reset_n),
      .wclk         (wclk),
      .wclk_reset_n (wclk_reset_n),
      .dout         (dout),
      .word         (word)
  );

  // FREQUENCY COUNT
  logic        count_start;
  logic        count_done;
  logic        count_lost;
  logic [15:0] count;

  rx_freq_count freq_count (
      .wclk          (wclk),
      .wclk_reset_n  (wclk_reset_n),
      .refclk        (refclk),
      .refclk_reset_n(refclk_reset_n),
      .start         (count_start),
      .done          (count_done),
      .lost          (count_lost),
      .count         (count)
  );

  // TRIM SEARCH
  logic       calibrate;
  logic       calibration_done;
  logic       calibration_failed;
  logic [2:0] calibration_trim;
  logic       calibration_pulse;
  logic       calibration_lfrst;

  rx_updn_cal updn_cal (
      .wclk        (wclk),
      .wclk_reset_n(wclk_reset_n),
      .enable      (calibrate),
      .cmp         (cmp_sync),
      .done        (calibration_done),
      .failed      (calibration_failed),
      .trim        (calibration_trim),
      .pulse       (calibration_pulse),
      .lfrst       (calibration_lfrst)
  );

  // SEQUENCER
  logic               enable;
  logic               override;
  logic               centring;
  logic               centre;
  logic               centred;
  logic        [15:0] fll_gain;
  logic        [15:0] lock_limit;
  logic        [ 2:0] state;
  logic        [ 2:0] sequence_band;
  logic        [ 2:0] sequence_trim;
  logic        [ 1:0] sequence_mode;
  logic               sequence_lfrst;
  logic               sequence_crst;
  logic               sequence_fup;
  logic               sequence_fdn;
  logic signed [15:0] count_error;
  logic               ref_lost_event;
  logic               cal_fail_event;
  logic               fll_timeout_event;
  logic               lock_lost_event;
  logic               band_timeout_event;
  logic               restart_event;

  rx_lock_seq lock_seq (
      .wclk              (wclk),
      .wclk_reset_n      (wclk_reset_n),
      .run               (enable && !override),
      .count_start       (count_start),
      .count_done        (count_done),
      .count_lost        (count_lost),
      .count             (count),
      .calibrate         (calibrate),
      .calibration_done  (calibration_done),
      .calibration_failed(calibration_failed),
      .calibration_trim  (calibration_trim),
      .calibration_pulse (calibration_pulse),
      .calibration_lfrst (calibration_lfrst),
      .centring          (centring),
      .centred           (centred),
      .centre            (centre),
      .fll_gain          (fll_gain),
      .lock_limit        (lock_limit),
      .state             (state),
      .band              (sequence_band),
      .trim              (sequence_trim),
      .mode              (sequence_mode),
      .lfrst             (sequence_lfrst),
      .crst              (sequence_crst),
      .fup               (sequence_fup),
      .fdn               (sequence_fdn),
      .locked            (locked),
      .count_error       (count_error),
      .ref_lost_event    (ref_lost_event),
      .cal_fail_event    (cal_fail_event),
      .fll_timeout_event (fll_timeout_event),
      .lock_lost_event   (lock_lost_event),
      .band_timeout_event(band_timeout_event),
      .restart_event     (restart_event)
  );

  // CENTRING
  logic sequence_cup;
  logic sequence_cdn;

  rx_centring_ctl centring_ctl (
      .wclk        (wclk),
      .wclk_reset_n(wclk_reset_n),
      .enable      (centre),
      .cmp         (cmp_sync),
      .cup         (sequence_cup),
      .cdn         (sequence_cdn),
      .crossed     (centred)
  );

  // PRBS CHECKER
  logic        order31;
  logic        prbs_clear;
  logic        prbs_sync;
  logic [15:0] prbs_errors;

  rx_prbs_check prbs_check (
      .wclk        (wclk),
      .wclk_reset_n(wclk_reset_n),
      .order31     (order31),
      .clear       (prbs_clear),
      .word        (word),
      .sync        (prbs_sync),
      .errors      (prbs_errors)
  );

  // REGISTERS
  logic [2:0] manual_band;
  logic [2:0] manual_trim;
  logic [1:0] manual_mode;
  logic       manual_lfrst;
  logic       manual_crst;

  rx_regs regs (
      .wclk              (wclk),
      .wclk_reset_n      (wclk_reset_n),
      .address           (reg_address),
      .write             (reg_write),
      .write_data        (reg_write_data),
      .read_data         (reg_read_data),
      .enable            (enable),
      .override          (override),
      .order31           (order31),
      .centring          (centring),
      .prbs_clear        (prbs_clear),
      .manual_band       (manual_band),
      .manual_trim       (manual_trim),
      .manual_mode       (manual_mode),
      .manual_lfrst      (manual_lfrst),
      .manual_crst       (manual_crst),
      .fll_gain          (fll_gain),
      .lock_limit        (lock_limit),
      .state             (state),
      .locked            (locked),
      .centred           (centred),
      .band              (sequence_band),
      .trim              (sequence_trim),
      .count_error       (count_error),
      .ref_lost_event    (ref_lost_event),
      .cal_fail_event    (cal_fail_event),
      .fll_timeout_event (fll_timeout_event),
      .lock_lost_event   (lock_lost_event),
      .band_timeout_event(band_timeout_event),
      .restart_event     (restart_event),
      .prbs_sync         (prbs_sync),
      .prbs_errors       (prbs_errors)
  );

  // LOOP CONTROL OUTPUTS
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      band  <= 3'd4;
      trim  <= 3'd4;
      mode  <= 2'b11;
      lfrst <= 1'b1;
      crst  <= 1'b1;
      fup   <= 1'b0;
      fdn   <= 1'b0;
      cup   <= 1'b0;
      cdn   <= 1'b0;
    end else if (override) begin
      band  <= manual_band;
      trim  <= manual_trim;
      mode  <= manual_mode;
      lfrst <= manual_lfrst;
      crst  <= manual_crst;
      fup   <= 1'b0;
      fdn   <= 1'b0;
      cup   <= 1'b0;
      cdn   <= 1'b0;
    end else begin
      band  <= sequence_band;
      trim  <= sequence_trim;
      mode  <= sequence_mode;
      lfrst <= sequence_lfrst;
      crst  <= sequence_crst;
      fup   <= sequence_fup;
      fdn   <= sequence_fdn;
      cup   <= sequence_cup;
      cdn   <= sequence_cdn;
    end
  end

endmodule
