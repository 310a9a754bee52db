// One half of the first stage: sub-ADC, mode register and MDAC, as real numbers.
//
// Each rising clk edge is one conversion. The input is sampled with the half's own Gaussian
// noise, the six comparators decide against the corner's thresholds plus the error pattern's
// offsets, and the residue follows from charge conservation on the summing node with the OTA's
// gain over its output swing, its input offset and finite settling. Parameters and the error
// pattern are read from text files at time 0 (PARAMS and ERRORS, or +params= and +errors=).
module half_model #(
  parameter string HALF = "a",
  parameter int SEED = 1,
  parameter string PARAMS = "",
  parameter string ERRORS = ""
) (
  input  logic       clk,
  input  real        vin,
  input  logic       mode,
  output logic [5:0] code,
  output logic       mode_q,
  output real        residue
);

  // block parameters of the corner
  real vref_v, cf_ff, c1_ff, c2_ff, c3_ff, cq_ff, cp_ff;
  real tau_ns, amplify_ns, noise_uvrms, ota_sigma_mv;
  real gain_db [0:4];
  real thresholds_plain_mv [0:5];
  real thresholds_shifted_mv [0:5];

  // error pattern of this half
  real cf_error, c1_error, c2_error, c3_error, cq_error;
  real comparator_mv [0:5];
  real ota_offset_sigma;

  // capacitors with their errors, and the OTA's input offset
  real cf, c1, c2, c3, cq, cp, vos_v;

  bit loaded = 0;
  int noise_seed;

  // line parser
  string path, line, key;
  string tokens [0:7];
  int token_count, line_number;
  real numbers [0:7];

  task automatic fail(input string message);
    $fatal(1, "half %s: %s", HALF, message);
  endtask

  // Icarus handles strings best through $sscanf, so the tokens are read by it.
  task split_line();
    string t0, t1, t2, t3, t4, t5, t6, t7, t8, text;
    int cut;
    cut = line.len();
    for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "#") cut = i;
    if (cut == 0) text = "";
    else text = line.substr(0, cut - 1);
    token_count = $sscanf(text, "%s %s %s %s %s %s %s %s %s", t0, t1, t2, t3, t4, t5, t6, t7, t8);
    if (token_count < 0) token_count = 0;
    if (token_count == 9) fail($sformatf("%s:%0d: too many values", path, line_number));
    tokens[0] = t0; tokens[1] = t1; tokens[2] = t2; tokens[3] = t3; tokens[4] = t4;
    tokens[5] = t5; tokens[6] = t6; tokens[7] = t7;
  endtask

  // The key's values must be exactly `count` finite numbers.
  task take_numbers(input int count);
    string rest;
    real value;
    if (token_count - 1 != count)
      fail($sformatf("%s:%0d: %s needs %0d values, found %0d", path, line_number, key, count,
                     token_count - 1));
    for (int i = 0; i < count; i++) begin
      rest = "";
      if ($sscanf(tokens[i + 1], "%f%s", value, rest) != 1 || value != value
          || value > 1e30 || value < -1e30)
        fail($sformatf("%s:%0d: %s has '%s', not a number", path, line_number, key,
                       tokens[i + 1]));
      numbers[i] = value;
    end
  endtask

  // Files and their keys

  localparam int PARAM_KEYS = 14;
  localparam int ERROR_KEYS = 7;

  function automatic string param_name(input int index);
    case (index)
      0: return "vref_v";
      1: return "cf_ff";
      2: return "c1_ff";
      3: return "c2_ff";
      4: return "c3_ff";
      5: return "cq_ff";
      6: return "cp_ff";
      7: return "tau_ns";
      8: return "amplify_ns";
      9: return "noise_uvrms";
      10: return "ota_sigma_mv";
      11: return "gain_db";
      12: return "thresholds_plain_mv";
      default: return "thresholds_shifted_mv";
    endcase
  endfunction

  function automatic string error_name(input int index);
    case (index)
      0: return "cf";
      1: return "c1";
      2: return "c2";
      3: return "c3";
      4: return "cq";
      5: return "ota_offset_sigma";
      default: return "comparator_mv";
    endcase
  endfunction

  task store_param(input int index);
    case (index)
      0: vref_v = numbers[0];
      1: cf_ff = numbers[0];
      2: c1_ff = numbers[0];
      3: c2_ff = numbers[0];
      4: c3_ff = numbers[0];
      5: cq_ff = numbers[0];
      6: cp_ff = numbers[0];
      7: tau_ns = numbers[0];
      8: amplify_ns = numbers[0];
      9: noise_uvrms = numbers[0];
      10: ota_sigma_mv = numbers[0];
      11: for (int i = 0; i < 5; i++) gain_db[i] = numbers[i];
      12: for (int i = 0; i < 6; i++) thresholds_plain_mv[i] = numbers[i];
      default: for (int i = 0; i < 6; i++) thresholds_shifted_mv[i] = numbers[i];
    endcase
  endtask

  task store_error(input int index);
    case (index)
      0: cf_error = numbers[0];
      1: c1_error = numbers[0];
      2: c2_error = numbers[0];
      3: c3_error = numbers[0];
      4: cq_error = numbers[0];
      5: ota_offset_sigma = numbers[0];
      default: for (int i = 0; i < 6; i++) comparator_mv[i] = numbers[i];
    endcase
  endtask

  task read_params(input string file_path);
    int fd, index;
    bit [PARAM_KEYS-1:0] seen;
    string missing;
    path = file_path;
    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open the parameters file '%s'", path));
    seen = '0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      split_line();
      if (token_count == 0) continue;
      key = tokens[0];
      index = -1;
      for (int i = 0; i < PARAM_KEYS; i++) if (key == param_name(i)) index = i;
      if (index < 0) fail($sformatf("%s:%0d: unknown key '%s'", path, line_number, key));
      if (seen[index]) fail($sformatf("%s:%0d: %s given twice", path, line_number, key));
      take_numbers(index == 11 ? 5 : index >= 12 ? 6 : 1);
      store_param(index);
      seen[index] = 1;
    end
    $fclose(fd);
    missing = "";
    for (int i = 0; i < PARAM_KEYS; i++) if (!seen[i]) missing = {missing, " ", param_name(i)};
    if (missing != "") fail($sformatf("%s: missing%s", path, missing));
  endtask

  task read_errors(input string file_path);
    int fd, index;
    bit [ERROR_KEYS-1:0] seen;
    bit own;
    string name, missing;
    path = file_path;
    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open the error pattern '%s'", path));
    seen = '0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      split_line();
      if (token_count == 0) continue;
      key = tokens[0];
      if (key.len() < 3 || key.substr(1, 1) != "."
          || (key.substr(0, 0) != "a" && key.substr(0, 0) != "b"))
        fail($sformatf("%s:%0d: key '%s' does not start with a. or b.", path, line_number, key));
      own = key.substr(0, 0) == HALF;
      name = key.substr(2, key.len() - 1);
      index = -1;
      for (int i = 0; i < ERROR_KEYS; i++) if (name == error_name(i)) index = i;
      if (index < 0) fail($sformatf("%s:%0d: unknown key '%s'", path, line_number, key));
      if (own && seen[index]) fail($sformatf("%s:%0d: %s given twice", path, line_number, key));
      take_numbers(index == 6 ? 6 : 1);
      if (own) begin
        store_error(index);
        seen[index] = 1;
      end
    end
    $fclose(fd);
    missing = "";
    for (int i = 0; i < ERROR_KEYS; i++)
      if (!seen[i]) missing = {missing, " ", HALF, ".", error_name(i)};
    if (missing != "") fail($sformatf("%s: missing%s", path, missing));
  endtask

  // Thresholds in the active mode, comparator 1 first
  function automatic real threshold_mv(input int comparator, input logic shifted);
    return (shifted ? thresholds_shifted_mv[comparator] : thresholds_plain_mv[comparator])
           + comparator_mv[comparator];
  endfunction

  task check_values();
    if (vref_v <= 0 || tau_ns <= 0 || amplify_ns <= 0 || noise_uvrms < 0 || ota_sigma_mv < 0)
      fail("vref_v, tau_ns and amplify_ns must be positive, noise and sigma not negative");
    if (cf_ff <= 0 || c1_ff <= 0 || c2_ff <= 0 || c3_ff <= 0 || cq_ff <= 0 || cp_ff < 0)
      fail("capacitors must be positive");
    if (cf_error <= -1 || c1_error <= -1 || c2_error <= -1 || c3_error <= -1 || cq_error <= -1)
      fail("a relative capacitor error must be above -1");
    for (int i = 1; i < 6; i++)
      if (threshold_mv(i, 0) <= threshold_mv(i - 1, 0) || threshold_mv(i, 1) <= threshold_mv(i - 1, 1))
        fail("thresholds with their offsets must rise from comparator 1 to 6 in both modes");
  endtask

  initial begin
    string params_path, errors_path;
    int seed_offset;

    params_path = PARAMS;
    errors_path = ERRORS;
    if (params_path == "" && !$value$plusargs("params=%s", params_path))
      fail("no parameters file (+params=FILE)");
    if (errors_path == "" && !$value$plusargs("errors=%s", errors_path))
      fail("no error pattern (+errors=FILE)");
    if (!$value$plusargs("seed=%d", seed_offset)) seed_offset = 0;

    read_params(params_path);
    read_errors(errors_path);
    check_values();

    cf = cf_ff * (1 + cf_error);
    c1 = c1_ff * (1 + c1_error);
    c2 = c2_ff * (1 + c2_error);
    c3 = c3_ff * (1 + c3_error);
    cq = cq_ff * (1 + cq_error);
    cp = cp_ff;
    vos_v = ota_offset_sigma * ota_sigma_mv * 1e-3;
    noise_seed = SEED + 1000 * seed_offset;
    loaded = 1;
  end

  // OTA gain over the output swing, linear in dB between -0.6 and +0.6 V
  function automatic real ota_gain(input real output_v);
    real position, fraction, db;
    int i;
    position = (output_v + 0.6) / 0.3;
    if (position <= 0) db = gain_db[0];
    else if (position >= 4) db = gain_db[4];
    else begin
      i = int'($floor(position));
      fraction = position - i;
      db = gain_db[i] + fraction * (gain_db[i + 1] - gain_db[i]);
    end
    return 10.0 ** (db / 20.0);
  endfunction

  // Unit k goes up when comparator 3+k is high and down when comparator 4-k is low
  function automatic real unit_direction(input logic [5:0] high, input int k);
    if (high[2 + k]) return 1.0;
    if (!high[3 - k]) return -1.0;
    return 0.0;
  endfunction

  // Charge conservation on the summing node at the end of amplify
  function automatic real mdac(input real sampled, input logic [5:0] high, input logic shifted);
    real cs, ctot, dac, charge, out;
    real quarter;
    cs = cf + c1 + c2 + c3;
    ctot = cs + cq + cp;
    quarter = (shifted && high[0]) ? 1.0 : 0.0;
    dac = c1 * unit_direction(high, 1) + c2 * unit_direction(high, 2)
          + c3 * unit_direction(high, 3) + cq * quarter;
    charge = cs * sampled - vref_v * dac + ctot * vos_v;

    out = charge / cf;
    repeat (4) out = charge / (cf + ctot / ota_gain(out));

    return out * (1.0 - $exp(-amplify_ns / tau_ns));
  endfunction

  // Conversion
  always @(posedge clk) begin
    real sampled;
    logic [5:0] high;
    if (!loaded) fail("clocked before its files were read");
    sampled = vin + noise_uvrms * 1e-6 * ($dist_normal(noise_seed, 0, 1000000) / 1.0e6);

    // The comparators sample vin on their own, so the MDAC's sampling and OTA noise stays out
    // of their decisions.
    for (int i = 0; i < 6; i++) high[i] = vin * 1e3 > threshold_mv(i, mode);

    code <= high;
    mode_q <= mode;
    residue <= mdac(sampled, high, mode);
  end

endmodule
