// Sinc-cubed decimator by 16 for the modulator's bitstream.
// Three integrators accumulate the bits at the clock rate, and on every sixteenth clock the
// last one is sampled into three combs that run on that enable, so the whole block sits in one
// clock domain. The word is the sinc-cubed weighted count of ones, 0 to 4096, so a ones density
// d reads 4096 d (2662 for a DC input at 0.3 of full scale); the 13-bit registers wrap, which
// the combs undo exactly.
module vouqa_decimator #(
  parameter int RATIO = 16,
  parameter int WIDTH = 13
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             bitstream,
  output logic [WIDTH-1:0] word,
  output logic             valid
);

  logic [WIDTH-1:0] integ1, integ2, integ3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [$clog2(RATIO)-1:0] phase;
  logic decimate;

  assign decimate = (phase == RATIO - 1);

  // integrators at the clock rate
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      phase  <= '0;
    end else begin
      integ1 <= integ1 + WIDTH'(bitstream);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
      phase  <= phase + 1'b1;
    end
  end

  // combs at the output rate
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= decimate;
      if (decimate) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
      end
    end
  end

endmodule
