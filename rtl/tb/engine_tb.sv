`timescale 1ns / 1ps

// Replays a conversion record into the trim engine: codes, modes and trim_start at their own
// conversion, backend words LATENCY conversions later, and writes the coefficients whenever
// trim_done or trim_error moves, and at the end.
module engine_tb;

  localparam int LATENCY = 4;
  localparam real PERIOD_NS = 100.0;

  logic clk = 0;
  logic rst_n = 1;
  logic trim_start = 0;
  logic [5:0] code_a = 0, code_b = 0;
  logic mode_q_a = 0, mode_q_b = 0;
  logic signed [8:0] be_a = 0, be_b = 0;
  logic [6:0][11:0] offset_a, offset_b;
  logic [15:0] slope;
  logic trim_done, trim_error;

  trim_engine #(.LATENCY(LATENCY)) engine (.*);

  int start_column [$], code_a_column [$], code_b_column [$], mode_a_column [$], mode_b_column [$];
  int be_a_column [$], be_b_column [$];

  task automatic read_record(input string path);
    int fd, line_number, count, conversion, mode_a, mode_b, start, a, b, qa, qb, wa, wb, da, db;
    int done, error;
    real vin, corrected;
    string line, extra;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the record '%s'", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      extra = "";
      count = $sscanf(line, "%d %f %d %d %d %d %d %d %d %d %d %d %d %d %d %f %s", conversion, vin,
                      mode_a, mode_b, start, a, b, qa, qb, wa, wb, da, db, done, error, corrected,
                      extra);
      if (count != 16 || conversion != code_a_column.size())
        $fatal(1, "%s:%0d: not a record line of conversion %0d", path, line_number,
               code_a_column.size());
      start_column.push_back(start);
      code_a_column.push_back(a);
      code_b_column.push_back(b);
      mode_a_column.push_back(qa);
      mode_b_column.push_back(qb);
      be_a_column.push_back(wa);
      be_b_column.push_back(wb);
    end
    $fclose(fd);
    if (code_a_column.size() == 0) $fatal(1, "the record '%s' holds no conversion", path);
  endtask

  task automatic show(input int out, input string label, input int conversion);
    $fwrite(out, "%s %0d done %0d error %0d slope %0d", label, conversion, trim_done, trim_error,
            slope);
    for (int n = 0; n < 7; n++) $fwrite(out, " %0d", $signed(offset_a[n]));
    for (int n = 0; n < 7; n++) $fwrite(out, " %0d", $signed(offset_b[n]));
    $fwrite(out, "\n");
  endtask

  initial begin
    string record_path, out_path;
    int reset_at, out;
    logic done_before, error_before;

    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no record (+record=FILE)");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no output file (+out=FILE)");
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;
    read_record(record_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write '%s'", out_path);

    #1 rst_n = 0;
    #4 rst_n = 1;
    done_before = 0;
    error_before = 0;
    for (int conversion = 0; conversion < code_a_column.size(); conversion++) begin
      #5;
      trim_start = start_column[conversion] != 0;
      code_a = 6'(code_a_column[conversion]);
      code_b = 6'(code_b_column[conversion]);
      mode_q_a = mode_a_column[conversion] != 0;
      mode_q_b = mode_b_column[conversion] != 0;
      be_a = conversion >= LATENCY ? 9'(be_a_column[conversion - LATENCY]) : 9'sd0;
      be_b = conversion >= LATENCY ? 9'(be_b_column[conversion - LATENCY]) : 9'sd0;
      if (conversion == reset_at) begin
        #10 rst_n = 0;
        #10 rst_n = 1;
        show(out, "reset", conversion);
        #25;
      end else #45;
      clk = 1;
      #10;
      if (trim_done !== done_before || trim_error !== error_before) show(out, "flags", conversion);
      done_before = trim_done;
      error_before = trim_error;
      #40 clk = 0;
    end
    show(out, "final", code_a_column.size() - 1);
    $fclose(out);
    $finish;
  end

endmodule
