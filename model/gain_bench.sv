// Residues of one model half at the transistor run's inputs, for the interstage gain comparison.
module gain_bench;
  logic clk = 0;
  logic mode = 0;
  real vin = 0;
  logic [5:0] code;
  logic mode_q;
  real residue;

  half_model #(.HALF("a")) half (.clk, .vin, .mode, .code, .mode_q, .residue);

  initial begin
    string inputs_path, residues_path, line;
    int inputs, residues, fields, line_number;
    real value;
    int shifted;

    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "no input list (+inputs=FILE)");
    if (!$value$plusargs("residues=%s", residues_path)) $fatal(1, "no output file (+residues=FILE)");
    inputs = $fopen(inputs_path, "r");
    if (inputs == 0) $fatal(1, "cannot open the input list '%s'", inputs_path);
    residues = $fopen(residues_path, "w");
    if (residues == 0) $fatal(1, "cannot write '%s'", residues_path);
    $fdisplay(residues, "# vin_v mode count residue_v");

    line_number = 0;
    while ($fgets(line, inputs) > 0) begin
      line_number++;
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%f %d", value, shifted);
      if (fields != 2) $fatal(1, "%s:%0d: a line holds an input voltage and a mode", inputs_path, line_number);
      vin = value;
      mode = shifted[0];
      #10 clk = 1;
      #10 clk = 0;
      $fdisplay(residues, "%.9f %0d %0d %.9f", vin, mode_q, $countones(code), residue);
    end
    $fclose(inputs);
    $fclose(residues);
    $finish;
  end
endmodule
