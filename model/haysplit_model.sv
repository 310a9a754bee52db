`timescale 1ns / 1ps

// Both halves, their ideal backends, the trim engine and the digital correction, run on an
// input record. We convert a 'before' block with zero coefficients, raise trim_start and convert
// until trim_done, then convert an 'after' block with the new coefficients. Every conversion
// goes to the record file and the trim's figures are printed at the end.
module haysplit_model;

  localparam int LATENCY = 4;
  localparam int TRIM_LIMIT = 70000;
  localparam real PERIOD_NS = 100.0;

  logic clk = 0;
  logic rst_n = 1;
  logic trim_start = 0;
  logic mode_a = 0;
  logic mode_b = 1;
  real vin = 0;

  logic [5:0] code_a, code_b;
  logic mode_q_a, mode_q_b;
  real residue_a, residue_b;
  logic signed [8:0] word_a, word_b, be_a, be_b;
  int clipped_a, clipped_b;

  logic [6:0][11:0] offset_a, offset_b;
  logic [15:0] slope;
  logic trim_done, trim_error;

  half_model #(.HALF("a"), .SEED(101)) half_a (
    .clk, .vin, .mode(mode_a), .code(code_a), .mode_q(mode_q_a), .residue(residue_a)
  );

  half_model #(.HALF("b"), .SEED(202)) half_b (
    .clk, .vin, .mode(mode_b), .code(code_b), .mode_q(mode_q_b), .residue(residue_b)
  );

  // Each backend uses its own half's on-chip reference.
  backend #(.LATENCY(LATENCY)) backend_a (
    .clk, .rst_n, .residue(residue_a), .vref(half_a.vref_v), .word(word_a), .delayed(be_a),
    .clipped_words(clipped_a)
  );

  backend #(.LATENCY(LATENCY)) backend_b (
    .clk, .rst_n, .residue(residue_b), .vref(half_b.vref_v), .word(word_b), .delayed(be_b),
    .clipped_words(clipped_b)
  );

  trim_engine #(.LATENCY(LATENCY)) engine (
    .clk, .rst_n, .trim_start,
    .code_a, .code_b, .mode_q_a, .mode_q_b, .be_a, .be_b,
    .offset_a, .offset_b, .slope, .trim_done, .trim_error
  );

  // Reconstruction and correction

  function automatic int dac_code_x128(input logic [5:0] code, input logic shifted);
    int count;
    count = $countones(code);
    if (!shifted) return 128 * count - 384;
    return count == 0 ? -384 : 128 * count - 320;
  endfunction

  function automatic int word_d(input logic [5:0] code, input logic shifted,
                                input logic signed [8:0] backend_word);
    return dac_code_x128(code, shifted) + backend_word;
  endfunction

  function automatic real corrected(input logic [5:0] code, input logic shifted,
                                    input logic signed [8:0] backend_word,
                                    input logic [6:0][11:0] offsets);
    return word_d(code, shifted, backend_word) - $signed(offsets[$countones(code)]) / 16.0;
  endfunction

  // Input record

  real inputs [$];

  task automatic read_inputs(input string path);
    int fd, line_number, count, cut;
    string line, text, token, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the input record '%s'", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "#") cut = i;
      if (cut == 0) text = "";
      else text = line.substr(0, cut - 1);
      count = $sscanf(text, "%s %s", token, extra);
      if (count <= 0) continue;
      if (count > 1) $fatal(1, "%s:%0d: one input voltage per line", path, line_number);
      extra = "";
      if ($sscanf(token, "%f%s", value, extra) != 1 || value != value || value > 10 || value < -10)
        $fatal(1, "%s:%0d: '%s' is not an input voltage", path, line_number, token);
      inputs.push_back(value);
    end
    $fclose(fd);
    if (inputs.size() == 0) $fatal(1, "the input record '%s' holds no voltage", path);
  endtask

  // One conversion and its record line

  int record;
  int conversion = 0;

  task automatic convert();
    vin = inputs[conversion % inputs.size()];
    #(PERIOD_NS / 4) clk = 1;
    #(PERIOD_NS / 2) clk = 0;
    #(PERIOD_NS / 8);
    $fdisplay(record, "%0d %.9f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.5f",
              conversion, vin, mode_a, mode_b, trim_start, code_a, code_b, mode_q_a, mode_q_b,
              word_a, word_b, word_d(code_a, mode_q_a, word_a), word_d(code_b, mode_q_b, word_b),
              trim_done, trim_error,
              (corrected(code_a, mode_q_a, word_a, offset_a)
               + corrected(code_b, mode_q_b, word_b, offset_b)) / 2.0);
    #(PERIOD_NS / 8);
    conversion++;
  endtask

  task print_figures(input int trim_conversions);
    $display("conversions = %0d", conversion);
    $display("trim_conversions = %0d", trim_conversions);
    $display("trim_done = %0d", trim_done);
    $display("trim_error = %0d", trim_error);
    $display("clipped_words = %0d", clipped_a + clipped_b);
    $display("clipped_words_a = %0d", clipped_a);
    $display("clipped_words_b = %0d", clipped_b);
    for (int n = 0; n < 7; n++) $display("offset_a%0d_lsb = %.4f", n, $signed(offset_a[n]) / 16.0);
    for (int n = 0; n < 7; n++) $display("offset_b%0d_lsb = %.4f", n, $signed(offset_b[n]) / 16.0);
    $display("slope = %.6f", slope / 32768.0);
  endtask

  initial begin
    string input_path, record_path;
    int before_count, after_count, mode_value, trim_conversions;

    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "no input record (+input=FILE)");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no record file (+record=FILE)");
    if (!$value$plusargs("before=%d", before_count)) before_count = 4096;
    if (!$value$plusargs("after=%d", after_count)) after_count = 4096;
    if (before_count < 0 || after_count < 0) $fatal(1, "+before and +after must not be negative");
    if ($value$plusargs("mode_a=%d", mode_value)) mode_a = mode_value != 0;
    if ($value$plusargs("mode_b=%d", mode_value)) mode_b = mode_value != 0;
    read_inputs(input_path);

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "cannot write the record file '%s'", record_path);
    $fdisplay(record, "# conversion vin_v mode_a mode_b trim_start code_a code_b mode_q_a mode_q_b be_a be_b d_a d_b trim_done trim_error corrected_lsb");

    // Reset with the clock stopped
    #1 rst_n = 0;
    #(PERIOD_NS / 2) rst_n = 1;

    $fdisplay(record, "# phase before");
    repeat (before_count) convert();

    // trim_start is held high until trim_done, as the tester does.
    $fdisplay(record, "# phase trim");
    trim_start = 1;
    trim_conversions = 0;
    do begin
      convert();
      trim_conversions++;
    end while (!trim_done && trim_conversions < TRIM_LIMIT);
    trim_start = 0;
    if (!trim_done) begin
      $fclose(record);
      print_figures(trim_conversions);
      $fatal(1, "no trim_done after %0d conversions", TRIM_LIMIT);
    end

    $fdisplay(record, "# phase after");
    repeat (after_count) convert();

    $fclose(record);
    print_figures(trim_conversions);
    $finish;
  end

endmodule
