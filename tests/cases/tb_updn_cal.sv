// Runs rx_updn_cal once for each line of comparator readings and prints the code it keeps.

`timescale 1ns / 1ps

module tb_updn_cal;

  localparam int MOST_SEQUENCES = 256;
  localparam int LONGEST_SEARCH = 1000;  // WCLK cycles, far above 8 steps of 10

  logic       wclk = 0;
  logic       wclk_reset_n = 0;
  logic       enable = 0;
  logic [7:0] readings[MOST_SEQUENCES];
  logic [7:0] reading = '0;
  logic       cmp;
  logic       done;
  logic       failed;
  logic [2:0] trim;
  logic       pulse;
  logic       lfrst;
  int         count;
  string      path;

  rx_updn_cal #(
      .SETTLE_CYCLES(4),
      .PULSE_CYCLES (2),
      .READ_CYCLES  (2)
  ) dut (
      .wclk(wclk),
      .wclk_reset_n(wclk_reset_n),
      .enable(enable),
      .cmp(cmp),
      .done(done),
      .failed(failed),
      .trim(trim),
      .pulse(pulse),
      .lfrst(lfrst)
  );

  // COMPARATOR
  // Bit k of a reading is the comparator's decision after the pulse window at code k.
  assign cmp = reading[trim];

  always #1 wclk = !wclk;

  // SEQUENCES
  initial begin
    if (!$value$plusargs("readings=%s", path) || !$value$plusargs("count=%d", count))
      $fatal(1, "give +readings=FILE and +count=N");
    $readmemb(path, readings);
    #5 wclk_reset_n = 1;
    for (int index = 0; index < count; index++) begin
      reading = readings[index];
      @(negedge wclk) enable = 1;
      for (int cycle = 0; cycle < LONGEST_SEARCH && !done; cycle++) @(negedge wclk);
      if (done) $display("reading %b code %0d failed %0d", reading, trim, failed);
      else $display("reading %b unfinished", reading);
      @(negedge wclk) enable = 0;
      @(negedge wclk);
    end
    $finish;
  end

endmodule
