`timescale 1ns/1fs
// Reset test of the sinc3 decimator, for Icarus, whose registers start unknown
module vouqa_decimator_reset_tb;

  localparam int RATIO = 16;
  localparam int WIDTH = 13;
  localparam int REPORTED_FAILURES = 20;
  localparam real PERIOD = 15.625;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real vin = 0.12;
  logic bitstream;
  logic [WIDTH-1:0] word;
  logic valid;

  vouqa_model model (
    .clk      (clk),
    .vin      (vin),
    .bitstream(bitstream)
  );

  vouqa_decimator decimator (
    .clk      (clk),
    .rst_n    (rst_n),
    .bitstream(bitstream),
    .word     (word),
    .valid    (valid)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int unknown_outputs = 0;
  int failures = 0;
  int samples = 0;
  int valid_strobes = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= REPORTED_FAILURES)
      $display("FAIL at %0t: %s", $time, message);
  endfunction

  // Every output bit that is not 0 or 1 counts, and while reset is asserted the outputs must be zero
  task automatic sample(input string when);
    int unknown = 0;
    for (int i = 0; i < WIDTH; i++)
      if (word[i] !== 1'b0 && word[i] !== 1'b1) unknown++;
    if (valid !== 1'b0 && valid !== 1'b1) unknown++;
    if (unknown > 0)
      $display("UNKNOWN at %0t (%s): word %b, valid %b", $time, when, word, valid);
    unknown_outputs += unknown;
    samples++;
    if (valid === 1'b1) valid_strobes++;
    if (!rst_n && (word !== '0 || valid !== 1'b0))
      fail($sformatf("%s: word %b, valid %b while reset is asserted", when, word, valid));
  endtask

  task automatic sample_cycles(input int cycles, input string when);
    repeat (cycles) begin
      @(negedge clk);
      sample(when);
    end
  endtask

  initial begin
    // Registers are unknown until reset is first asserted, so nothing is sampled before it
    repeat (3) @(posedge clk);

    // First reset, asserted between edges and checked before the next one
    #(0.21 * PERIOD) rst_n = 1'b0;
    #(0.03 * PERIOD) sample("first assertion");
    sample_cycles(6, "first reset");
    #(0.11 * PERIOD) rst_n = 1'b1;
    sample_cycles(RATIO * 12, "after first reset");

    // Mid-run reset, held for three cycles
    @(posedge clk);
    #(0.33 * PERIOD) rst_n = 1'b0;
    #(0.03 * PERIOD) sample("mid-run assertion");
    sample_cycles(3, "mid-run reset");
    #(0.19 * PERIOD) rst_n = 1'b1;
    sample_cycles(RATIO * 6, "after mid-run reset");

    // Reset asserted while valid is high, which must clear it at once
    for (int cycle = 0; cycle < 2 * RATIO && valid !== 1'b1; cycle++) @(negedge clk);
    #(0.2 * PERIOD);
    if (valid !== 1'b1) fail("valid strobe not seen before the reset under strobe");
    rst_n = 1'b0;
    #(0.03 * PERIOD) sample("assertion under strobe");
    sample_cycles(2, "reset under strobe");
    #(0.07 * PERIOD) rst_n = 1'b1;
    sample_cycles(RATIO * 6, "after reset under strobe");

    // Pulse shorter than a clock period, between two edges
    @(posedge clk);
    #(0.15 * PERIOD) rst_n = 1'b0;
    #(0.05 * PERIOD) sample("short pulse");
    #(0.4 * PERIOD) rst_n = 1'b1;
    sample_cycles(RATIO * 6, "after short pulse");

    if (valid_strobes == 0) fail("no valid strobe after reset");

    $display("RESET result unknown_outputs=%0d failures=%0d samples=%0d valid_strobes=%0d",
             unknown_outputs, failures, samples, valid_strobes);
    $display("RESET done");
    $finish;
  end

endmodule
