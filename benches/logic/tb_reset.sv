// Reset test of rx_logic: random inputs through two resets, counting unknown output bits.

`timescale 1ps / 1fs

module tb_reset;

  localparam int CYCLES = 6000;          // WCLK cycles checked
  localparam int SECOND_RESET = 4000;    // cycle of the second assertion
  localparam int RING_FASTEST_PS = 138;  // 7.2 GHz
  localparam int RING_SLOWEST_PS = 455;  // 2.2 GHz

  integer seed = 20261219;

  // INPUTS
  reg clk1g = 0;
  reg wclk = 0;
  reg refclk = 0;
  reg reset_n = 1;
  reg cmp;
  reg [15:0] dout;
  reg [3:0] reg_address;
  reg reg_write;
  reg [15:0] reg_write_data;

  // OUTPUTS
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

  function automatic integer uniform(input integer low, input integer high);
    uniform = low + {$random(seed)} % (high - low + 1);
  endfunction

  // CLOCKS
  // The ring period moves at random over its whole range, one CLK1G half period at a time.
  always begin
    #(2 * uniform(RING_FASTEST_PS, RING_SLOWEST_PS)) clk1g = ~clk1g;
  end

  always @(posedge clk1g) wclk <= ~wclk;

  // The reference runs at about 125 MHz with a random phase and stops now and then.
  always begin
    #(uniform(3000, 5000));
    if (uniform(0, 99) != 0) refclk = ~refclk;
    else #(uniform(0, 200000));
  end

  // DATA, COMPARATOR AND REGISTER PORT
  always @(posedge clk1g) dout <= #(uniform(5, 60)) $random(seed);

  always @(posedge wclk) cmp <= #(uniform(5, 60)) $random(seed);

  always @(negedge wclk) begin
    reg_address <= $random(seed);
    reg_write <= uniform(0, 7) == 0;
    reg_write_data <= $random(seed);
  end

  // COUNT OF UNKNOWN OUTPUT BITS
  wire [62:0] outputs = {reg_read_data, band, trim, mode, fup, fdn, lfrst, cup, cdn, crst, word, locked};
  integer unknowns = 0;
  integer checked = 0;
  integer cycle = 0;
  reg counting = 0;

  always @(negedge wclk) begin
    if (counting) begin
      for (int index = 0; index < 63; index++) begin
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknowns = unknowns + 1;
      end
      checked = checked + 1;
    end
  end

  // RESET SEQUENCE
  // Both assertions fall at a random time against WCLK, as an asynchronous reset does.
  // Counting starts at the first WCLK edge after the first assertion, from which every
  // output must come from a reset flip-flop.
  initial begin
    repeat (uniform(20, 60)) @(posedge wclk);
    #(uniform(0, 2000));
    reset_n = 0;
    @(posedge wclk);
    counting = 1;
    repeat (uniform(4, 20)) @(posedge wclk);
    #(uniform(0, 2000));
    reset_n = 1;

    for (cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge wclk);
      if (cycle == SECOND_RESET) begin
        #(uniform(0, 2000));
        reset_n = 0;
        repeat (uniform(2, 10)) @(posedge wclk);
        #(uniform(0, 2000));
        reset_n = 1;
      end
    end

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_cycles = %0d", checked);
    $finish;
  end

endmodule
