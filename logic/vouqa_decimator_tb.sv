`timescale 1ns/1fs
// Self-checking testbench of the real-number model and the sinc3 decimator
module vouqa_decimator_tb;

  localparam int RATIO = 16;
  localparam int WIDTH = 13;
  localparam int TAPS = 3 * (RATIO - 1) + 1;
  localparam int LATENCY = 3;
  localparam int SETTLE_WORDS = 4;
  localparam int REPORTED_FAILURES = 20;
  localparam real PERIOD = 15.625;
  localparam real FULL_SCALE = 0.4;
  localparam real PI = 3.14159265358979323846;
  localparam real TONE_HZ = 300.5e3;
  localparam real TONE_STEP = PERIOD / 8.0;
  localparam real TONE_OFFSET = 0.37;

  // The specification's ones-density tolerance, in output codes
  localparam real LEVEL_TOLERANCE = 0.02 * 4096.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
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

  // sinc3 weights of ratio 16
  int weights[TAPS];

  initial begin
    int box[TAPS];
    int twice[TAPS];
    for (int i = 0; i < TAPS; i++) begin
      box[i] = (i < RATIO) ? 1 : 0;
      twice[i] = 0;
      weights[i] = 0;
    end
    for (int i = 0; i < TAPS; i++)
      for (int j = 0; j <= i; j++)
        twice[i] += box[j] * box[i - j];
    for (int i = 0; i < TAPS; i++)
      for (int j = 0; j <= i; j++)
        weights[i] += twice[j] * box[i - j];
  end

  // Reference and checks
  // history[0] is the bit sampled at the previous rising edge. The word that is valid at edge k
  // was loaded at edge k-1 from the third integrator, which lags the first by two edges, so its
  // newest bit is history[LATENCY].
  logic history[LATENCY + TAPS];
  int edges;
  int failures = 0;
  int words = 0;
  int case_words = 0;
  bit measuring = 1'b0;
  real level_sum = 0.0;
  int level_count = 0;
  int exact_words = 0;
  int exact_code = -1;
  int unsigned word_signature = 0;
  int unsigned bit_signature = 0;

  function automatic int reference_word();
    int sum = 0;
    for (int m = 0; m < TAPS; m++)
      if (history[LATENCY + m]) sum += weights[m];
    return sum;
  endfunction

  function automatic void fail(string message);
    failures++;
    if (failures <= REPORTED_FAILURES)
      $display("FAIL at %0t: %s", $time, message);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < LATENCY + TAPS; i++) history[i] = 1'b0;
      edges = 0;
    end else begin
      bit expect_valid;
      int expected;

      expect_valid = (edges >= RATIO) && (edges % RATIO == 0);
      if (valid !== expect_valid)
        fail($sformatf("valid is %b, expected %b at edge %0d after reset", valid, expect_valid, edges));

      if (valid === 1'b1) begin
        expected = reference_word();
        if (word !== WIDTH'(expected))
          fail($sformatf("word %0d, reference %0d", word, expected));
        words++;
        case_words++;
        word_signature = word_signature * 31 + int'(word);
        if (measuring && edges >= RATIO * SETTLE_WORDS) begin
          level_sum += real'(word);
          level_count++;
          if (int'(word) == exact_code) exact_words++;
        end
      end

      if (bitstream !== 1'b0 && bitstream !== 1'b1)
        fail($sformatf("bitstream is %b after reset", bitstream));
      bit_signature = bit_signature * 31 + ((bitstream === 1'b1) ? 1 : 0);

      for (int i = LATENCY + TAPS - 1; i > 0; i--) history[i] = history[i - 1];
      history[0] = bitstream;
      edges++;
    end
  end

  // Tone source, stepped off the clock grid so that no update meets a clock edge.
  // The phase comes from a step count because Verilator 5.046 truncates $realtime to whole
  // nanoseconds inside a real expression.
  bit tone_on = 1'b0;
  real tone_amplitude = 0.0;
  longint tone_steps = 0;

  initial begin
    #(TONE_OFFSET);
    forever begin
      if (tone_on)
        vin = tone_amplitude * $sin(2.0 * PI * TONE_HZ * 1.0e-9 * (TONE_OFFSET + TONE_STEP * real'(tone_steps)));
      tone_steps++;
      #(TONE_STEP);
    end
  end

  task automatic run_words(input int count);
    case_words = 0;
    do @(negedge clk); while (case_words < count);
  endtask

  // Reset and input steps fall between clock edges, as from an asynchronous source
  task automatic start_case(input string name, input real level);
    $display("case %s", name);
    @(posedge clk);
    #(0.3 * PERIOD);
    rst_n = 1'b0;
    tone_on = 1'b0;
    vin = level;
    level_sum = 0.0;
    level_count = 0;
    exact_words = 0;
    measuring = 1'b0;
    repeat (3) @(negedge clk);
    #(0.17 * PERIOD) rst_n = 1'b1;
  endtask

  task automatic check_level(input string name, input real expected);
    real mean;
    if (level_count == 0) begin
      fail($sformatf("%s: no settled word", name));
      return;
    end
    mean = level_sum / real'(level_count);
    $display("case %s: mean word %0.2f over %0d words, expected %0.2f", name, mean, level_count, expected);
    if (mean < expected - LEVEL_TOLERANCE || mean > expected + LEVEL_TOLERANCE)
      fail($sformatf("%s: mean word %0.2f, expected %0.2f", name, mean, expected));
  endtask

  function automatic real dc_code(input real volts);
    return 4096.0 * (1.0 + volts / FULL_SCALE) / 2.0;
  endfunction

  initial begin
    repeat (4) @(negedge clk);

    // DC at 0.3 of full scale
    start_case("dc_0p3", 0.3 * FULL_SCALE);
    measuring = 1'b1;
    run_words(128);
    check_level("dc_0p3", dc_code(0.3 * FULL_SCALE));

    // -6 dBFS tone
    start_case("tone_m6dbfs", 0.0);
    tone_amplitude = 0.5 * FULL_SCALE;
    tone_on = 1'b1;
    run_words(128);
    tone_on = 1'b0;

    // DC at -0.7 of full scale, with a reset shorter than a clock period halfway
    start_case("dc_m0p7", -0.7 * FULL_SCALE);
    run_words(32);
    @(posedge clk);
    #(0.2 * PERIOD) rst_n = 1'b0;
    #(0.5 * PERIOD) rst_n = 1'b1;
    measuring = 1'b1;
    run_words(64);
    check_level("dc_m0p7", dc_code(-0.7 * FULL_SCALE));

    // Overload at 1.5 of full scale, last because it rails the loop
    start_case("overload_1p5", 1.5 * FULL_SCALE);
    exact_code = 4096;
    measuring = 1'b1;
    run_words(32);
    $display("case overload_1p5: %0d of %0d settled words at %0d", exact_words, level_count, exact_code);
    if (level_count == 0 || exact_words != level_count)
      fail($sformatf("overload_1p5: %0d of %0d settled words at full scale", exact_words, level_count));

    $display("LOGIC result failures=%0d words=%0d word_signature=%08h bit_signature=%08h",
             failures, words, word_signature, bit_signature);
    $display("LOGIC done");
    $finish;
  end

endmodule
