`timescale 1ns / 1ps

// Conversion record for the engine's bench: both model halves, their backends and the trim
// engine converting an input record, with the mode and trim_start pins following a schedule.
module record_tb;

  localparam int LATENCY = 4;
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

  function automatic int word_d(input logic [5:0] code, input logic shifted,
                                input logic signed [8:0] backend_word);
    int count;
    count = $countones(code);
    if (!shifted) return 128 * count - 384 + backend_word;
    return (count == 0 ? -384 : 128 * count - 320) + backend_word;
  endfunction

  function automatic real corrected(input logic [5:0] code, input logic shifted,
                                    input logic signed [8:0] backend_word,
                                    input logic [6:0][11:0] offsets);
    return word_d(code, shifted, backend_word) - $signed(offsets[$countones(code)]) / 16.0;
  endfunction

  // Input voltages and the pin schedule

  real inputs [$];
  int change_at [$];
  logic [2:0] change_pins [$];

  task automatic read_lines(input string path, input bit schedule);
    int fd, line_number, count, cut, at, a, b, start;
    string line, text, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open '%s'", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "#") cut = i;
      if (cut == 0) text = "";
      else text = line.substr(0, cut - 1);
      extra = "";
      if (schedule) begin
        count = $sscanf(text, "%d %d %d %d %s", at, a, b, start, extra);
        if (count <= 0) continue;
        if (count != 4 || a > 1 || b > 1 || start > 1 || a < 0 || b < 0 || start < 0
            || (change_at.size() > 0 && at <= change_at[$]))
          $fatal(1, "%s:%0d: a schedule line is 'conversion mode_a mode_b trim_start', in order",
                 path, line_number);
        change_at.push_back(at);
        change_pins.push_back({a[0], b[0], start[0]});
      end else begin
        count = $sscanf(text, "%f %s", value, extra);
        if (count <= 0) continue;
        if (count != 1 || value != value || value > 10 || value < -10)
          $fatal(1, "%s:%0d: one input voltage per line", path, line_number);
        inputs.push_back(value);
      end
    end
    $fclose(fd);
    if (!schedule && inputs.size() == 0) $fatal(1, "'%s' holds no input voltage", path);
  endtask

  initial begin
    string input_path, schedule_path, record_path;
    int conversions, reset_at, record, next;

    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "no input record (+input=FILE)");
    if (!$value$plusargs("schedule=%s", schedule_path)) $fatal(1, "no pin schedule (+schedule=FILE)");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no record file (+record=FILE)");
    if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
      $fatal(1, "no number of conversions (+conversions=N)");
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;
    read_lines(input_path, 0);
    read_lines(schedule_path, 1);

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "cannot write '%s'", record_path);
    $fdisplay(record, "# conversion vin_v mode_a mode_b trim_start code_a code_b mode_q_a mode_q_b be_a be_b d_a d_b trim_done trim_error corrected_lsb");
    if (reset_at >= 0) $fdisplay(record, "# rst_n pulsed low before conversion %0d", reset_at);

    #1 rst_n = 0;
    #(PERIOD_NS / 2) rst_n = 1;

    next = 0;
    for (int conversion = 0; conversion < conversions; conversion++) begin
      while (next < change_at.size() && change_at[next] <= conversion) begin
        {mode_a, mode_b, trim_start} = change_pins[next];
        next++;
      end
      vin = inputs[conversion % inputs.size()];
      if (conversion == reset_at) begin
        #(PERIOD_NS / 8) rst_n = 0;
        #(PERIOD_NS / 16) rst_n = 1;
        #(PERIOD_NS / 16);
      end else #(PERIOD_NS / 4);
      clk = 1;
      #(PERIOD_NS / 2) clk = 0;
      #(PERIOD_NS / 8);
      $fdisplay(record, "%0d %.9f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.5f",
                conversion, vin, mode_a, mode_b, trim_start, code_a, code_b, mode_q_a, mode_q_b,
                word_a, word_b, word_d(code_a, mode_q_a, word_a), word_d(code_b, mode_q_b, word_b),
                trim_done, trim_error,
                (corrected(code_a, mode_q_a, word_a, offset_a)
                 + corrected(code_b, mode_q_b, word_b, offset_b)) / 2.0);
      #(PERIOD_NS / 8);
    end
    $fclose(record);
    $display("clipped_words = %0d", clipped_a + clipped_b);
    $finish;
  end

endmodule
