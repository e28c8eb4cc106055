// Trim search of the gm stage's push current from the comparator on the loop capacitor.
module rx_updn_cal #(
    parameter int SETTLE_CYCLES = 4096,  // capacitor held at VREF before each step
    parameter int PULSE_CYCLES  = 4096,  // equal-charge pulses of one step, each path every other ring period
    parameter int READ_CYCLES   = 4      // HOLD before cmp is read
) (
    input  logic       wclk,
    input  logic       wclk_reset_n,
    input  logic       enable,
    input  logic       cmp,     // synchronised, 1 when push won
    output logic       done,
    output logic       failed,
    output logic [2:0] trim,
    output logic       pulse,   // CAL mode, else HOLD
    output logic       lfrst
);

  localparam logic [2:0] START_CODE = 3'd4;

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] PULSE = 3'd2;
  localparam logic [2:0] READ = 3'd3;
  localparam logic [2:0] RESTORE = 3'd4;
  localparam logic [2:0] FINISHED = 3'd5;

  localparam int TIMER_WIDTH = $clog2(SETTLE_CYCLES > PULSE_CYCLES ? SETTLE_CYCLES : PULSE_CYCLES);
  localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] PULSE_LAST = TIMER_WIDTH'(PULSE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] READ_LAST = TIMER_WIDTH'(READ_CYCLES - 1);

  logic [2:0]             phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   first_step;
  logic                   stepping_down;

  // STEP DECISION
  // The first reading at code 4 sets the direction of the whole search.
  logic down;
  logic keep;
  logic at_end;

  always_comb begin
    down   = first_step ? cmp : stepping_down;
    keep   = down ? !cmp : cmp;
    at_end = down ? (trim == 3'd0) : (trim == 3'd7);
  end

  // SEARCH
  always_ff @(posedge wclk or negedge wclk_reset_n) begin
    if (!wclk_reset_n) begin
      phase         <= IDLE;
      timer         <= '0;
      first_step    <= 1'b1;
      stepping_down <= 1'b0;
      trim          <= START_CODE;
      failed        <= 1'b0;
    end else if (!enable) begin
      phase         <= IDLE;
      timer         <= '0;
      first_step    <= 1'b1;
      stepping_down <= 1'b0;
      trim          <= START_CODE;
      failed        <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          phase <= SETTLE;
          timer <= SETTLE_LAST;
        end

        SETTLE: begin
          if (timer == '0) begin
            phase <= PULSE;
            timer <= PULSE_LAST;
          end else timer <= timer - 1'b1;
        end

        PULSE: begin
          if (timer == '0) begin
            phase <= READ;
            timer <= READ_LAST;
          end else timer <= timer - 1'b1;
        end

        READ: begin
          if (timer == '0) begin
            first_step    <= 1'b0;
            stepping_down <= down;
            timer         <= SETTLE_LAST;

            // Stepping down ends one code below the lowest code at which push
            // wins, so the kept code is the one above.
            if (keep) begin
              phase <= RESTORE;
              if (down) trim <= trim + 3'd1;
            end else if (at_end) begin
              phase  <= RESTORE;
              failed <= 1'b1;
            end else begin
              phase <= SETTLE;
              trim  <= down ? trim - 3'd1 : trim + 3'd1;
            end
          end else timer <= timer - 1'b1;
        end

        // Return the capacitor to VREF, so the FLL starts where the band was chosen.
        RESTORE: begin
          if (timer == '0) phase <= FINISHED;
          else timer <= timer - 1'b1;
        end

        default: phase <= FINISHED;
      endcase
    end
  end

  // OUTPUTS
  assign done  = phase == FINISHED;
  assign pulse = phase == PULSE;
  assign lfrst = phase == IDLE || phase == SETTLE || phase == RESTORE || phase == FINISHED;

endmodule
