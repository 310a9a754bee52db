// Ideal backend for one half: the residue in LSBs of Vref/128, rounded and clipped to +-160.
module backend #(
  parameter int LATENCY = 4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  real               residue,
  input  real               vref,
  output logic signed [8:0] word,
  output logic signed [8:0] delayed,
  output int                clipped_words
);

  localparam int RANGE = 160;

  logic signed [8:0] pipeline [LATENCY];

  // The residue settles after the half's rising edge, so the word is taken at the falling one.
  always @(negedge clk or negedge rst_n) begin
    real steps;
    if (!rst_n) begin
      word <= 0;
      clipped_words <= 0;
    end else begin
      steps = $floor(residue / (vref / 128.0) + 0.5);
      if (steps > RANGE || steps < -RANGE) clipped_words <= clipped_words + 1;
      if (steps > RANGE) word <= RANGE;
      else if (steps < -RANGE) word <= -RANGE;
      else word <= $rtoi(steps);
    end
  end

  // Word toward the engine, LATENCY conversions behind the codes
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < LATENCY; i++) pipeline[i] <= 0;
    end else begin
      pipeline[0] <= word;
      for (int i = 1; i < LATENCY; i++) pipeline[i] <= pipeline[i - 1];
    end
  end

  assign delayed = pipeline[LATENCY - 1];

endmodule
