`timescale 1ns / 1fs

// Testbench for the model's own runs: up to two tones and a DC level, the bitstream to a file
module model_tb;

  localparam real PERIOD = 15.625;
  localparam int STEPS = 20;
  localparam real GRID = PERIOD / STEPS;
  localparam real TWO_PI = 6.283185307179586;

  logic clk = 1'b0;
  real vin = 0.0;
  logic bitstream;

  vouqa_model model (.clk(clk), .vin(vin), .bitstream(bitstream));

  int settle = 1024, cycles = 4096, cycle = 0, fd;
  real dc = 0.0, amplitude = 0.0, frequency = 0.0, phase = 0.0, amplitude2 = 0.0, frequency2 = 0.0;
  real overload = 0.0;
  int overload_cycles = 0;
  string bits_file = "bits.txt", peaks_file = "";

  initial begin
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("amplitude2=%f", amplitude2));
    void'($value$plusargs("frequency2=%f", frequency2));
    void'($value$plusargs("overload=%f", overload));
    void'($value$plusargs("overload_cycles=%d", overload_cycles));
    void'($value$plusargs("bits=%s", bits_file));
    void'($value$plusargs("peaks=%s", peaks_file));
    fd = $fopen(bits_file, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", bits_file);
  end

  // clock, first rising edge at half a period as in the transistor benches
  initial begin
    #(PERIOD / 2.0);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // input on the model's grid of 20 points a period; an overload level replaces the input for its first cycles
  // Time is counted in grid steps, because Verilator rounds $realtime in expressions to the time unit.
  initial begin
    longint steps;
    real t;
    steps = 0;
    forever begin
      t = steps * GRID * 1e-9;
      if (steps < overload_cycles * STEPS)
        vin = overload;
      else
        vin = dc + amplitude * $sin(TWO_PI * frequency * t + phase) + amplitude2 * $sin(TWO_PI * frequency2 * t);
      steps++;
      #(GRID);
    end
  end

  // BIT is read on the rising edge, as the decimator does
  always @(posedge clk) begin
    if (cycle >= settle + 1) $fwrite(fd, "%0d\n", bitstream);
    cycle++;
    if (cycle == settle + cycles + 1) begin
      $fclose(fd);
      if (peaks_file != "") begin
        fd = $fopen(peaks_file, "w");
        $fwrite(fd, "x1_peak_v %g\ny_peak_v %g\nz_peak_v %g\nx2_peak_v %g\n",
                model.x1_peak, model.y_peak, model.z_peak, model.x2_peak);
        $fclose(fd);
      end
      $finish;
    end
  end

endmodule
