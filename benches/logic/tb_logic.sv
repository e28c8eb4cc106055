// Wrapper of rx_logic for the link model in the loop, with clocks set from Python.

`timescale 1fs / 1fs

module tb_logic;

  localparam longint REFERENCE_HALF_FS = 4_000_000;  // 125 MHz
  localparam int LONGEST_CHUNK = 64;

  // SET FROM PYTHON
  reg [63:0] ring_period_fs = 0;
  reg [63:0] reference_phase_fs = 0;
  reg reference_start = 0;
  reg reference_enable = 0;
  reg reset_n = 0;
  reg cmp = 0;
  reg [15:0] dout = 0;
  reg [3:0] reg_address = 0;
  reg reg_write = 0;
  reg [15:0] reg_write_data = 0;

  // CLOCKS
  reg clk1g = 0;
  reg wclk = 0;
  reg refclk = 0;

  // Each half period of CLK1G is read when it starts, so a new ring period
  // takes effect from the next edge, as when the ring retunes.
  initial begin
    wait (ring_period_fs != 0);
    forever begin
      #(2 * ring_period_fs) clk1g = ~clk1g;
    end
  end

  always @(posedge clk1g) wclk <= ~wclk;

  // A stopped reference holds its level.
  initial begin
    wait (reference_start);
    #(reference_phase_fs);
    forever begin
      #(REFERENCE_HALF_FS);
      if (reference_enable) refclk = ~refclk;
    end
  end

  // LOGIC UNDER TEST
  wire [15:0] reg_read_data;
  wire [2:0] band;
  wire [2:0] trim;
  wire [1:0] mode;
  wire fup;
  wire fdn;
  wire lfrst;
  wire cup;
  wire cdn;
  wire crst;
  wire [31:0] word;
  wire locked;

  rx_logic slice_logic (.*);

  // CHUNKS OF HELD CONTROLS
  wire [13:0] controls = {mode, band, trim, fup, fdn, lfrst, cup, cdn, crst};

  reg [13:0] run_controls = 0;
  reg [6:0] run_cycles = 0;
  reg run_started = 0;

  reg chunk_strobe = 0;
  reg [20:0] chunk = 0;                  // {cycles, mode, band, trim, fup, fdn, lfrst, cup, cdn, crst}
  reg [31:0] chunk_number = 0;
  reg [63:0] wclk_cycles = 0;

  // Compare the controls 1 fs after the WCLK edge, once the logic's flip-flops
  // have taken their new values. A chunk ends at the edge before a change, so
  // every cycle in it ran with the controls it reports.
  always @(posedge wclk) begin
    #1;
    wclk_cycles = wclk_cycles + 1;
    if (run_started) begin
      run_cycles = run_cycles + 1;
      if (controls != run_controls || run_cycles == LONGEST_CHUNK) begin
        chunk = {run_cycles, run_controls};
        chunk_number = chunk_number + 1;
        run_controls = controls;
        run_cycles = 0;
        chunk_strobe = 1;
        #1 chunk_strobe = 0;
      end
    end else begin
      run_controls = controls;
      run_started = 1;
    end
  end

endmodule
