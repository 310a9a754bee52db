// Self-checking bench of half_model on ideal parameters: residue = 4 vin - c Vref in both modes.
module half_bench;
  logic clk = 0;
  logic mode = 0;
  real vin = 0;
  logic [5:0] code;
  logic mode_q;
  real residue;
  int failures = 0;
  int checked = 0;

  half_model #(.HALF("a"), .PARAMS("tests/cases/params_ideal.txt"),
               .ERRORS("tests/cases/errors_none.txt"))
    half (.clk, .vin, .mode, .code, .mode_q, .residue);

  function automatic real dac_code(input int count, input logic shifted);
    if (!shifted) return count - 3;
    return count == 0 ? -3.0 : count - 2.5;
  endfunction

  function automatic int ideal_count(input real v, input logic shifted);
    real first;
    first = shifted ? -0.25 : -0.3125;
    ideal_count = 0;
    for (int i = 0; i < 6; i++) if (v > first + 0.125 * i) ideal_count++;
  endfunction

  initial begin
    int count;
    real expected;
    for (int shifted = 0; shifted < 2; shifted++) begin
      for (int step = -500; step <= 500; step += 3) begin
        vin = step * 1e-3 + 0.1e-3;
        mode = shifted;
        #10 clk = 1;
        #10 clk = 0;
        count = $countones(code);
        expected = 4 * vin - dac_code(count, shifted) * 0.5;
        checked++;
        if (code != (6'b111111 >> (6 - count)) || count != ideal_count(vin, shifted)
            || mode_q !== mode || (residue - expected > 1e-6) || (expected - residue > 1e-6)) begin
          failures++;
          $display("mode %0d vin %.4f: code %b residue %.6f, expected count %0d residue %.6f",
                   shifted, vin, code, residue, ideal_count(vin, shifted), expected);
        end
      end
    end
    $display("half_checked = %0d", checked);
    $display("half_failures = %0d", failures);
    if (failures != 0) $fatal(1, "half_model disagrees with the ideal residue");
    $finish;
  end
endmodule
