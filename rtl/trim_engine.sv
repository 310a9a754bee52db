// Trim engine of the split first stage. Codes and mode bits wait LATENCY conversions for their
// backend words, and every conversion adds D_a and D_b to one of 26 sub-cells, the lower or upper
// half of its cell by the plain half's word against the middle of that word's running range.
// Once each sub-cell holds ten samples, one sequential divider and multiplier turn the sums into
// the slope ratio b/a and seven offsets per half, written at once with trim_done, and an error
// keeps the previous coefficients.
module trim_engine #(parameter int LATENCY = 4) (
  input  logic clk, rst_n, trim_start,
  input  logic [5:0] code_a, code_b,
  input  logic mode_q_a, mode_q_b,
  input  logic signed [8:0] be_a, be_b,
  output logic [6:0][11:0] offset_a, offset_b,
  output logic [15:0] slope,
  output logic trim_done, trim_error
);

  localparam int CELLS = 13;
  localparam int SUBCELLS = 2 * CELLS;
  localparam int SAMPLES = 10;
  localparam int QUOTIENT = 20;
  localparam int STEPS = 4;
  localparam int NUMERATOR = 36;
  localparam int DIVISOR = 20;

  // A jump of half b is (dC_b 2^15 - m dC_a) / (20 2^15) LSB, so 40960 gives it in 1/16 LSB.
  localparam int B_SCALE = 40960;

  typedef enum logic [3:0] {
    IDLE, COLLECT,
    SLOPE_LOW, SLOPE_HIGH, SLOPE_DIVIDE, SLOPE_ADD, MEAN_DIVIDE, MEAN_CHECK,
    JUMP_LOW, JUMP_HIGH, JUMP_MULTIPLY, JUMP_SCALE, JUMP_DIVIDE, JUMP_STORE, FINISH
  } state_t;

  state_t state;

  // Words

  function automatic logic [2:0] ones(input logic [5:0] code);
    logic [2:0] count;
    count = '0;
    for (int i = 0; i < 6; i++) count = count + {2'b0, code[i]};
    return count;
  endfunction

  function automatic logic signed [11:0] word(input logic [2:0] count, input logic shifted,
                                              input logic signed [8:0] backend);
    logic signed [11:0] base;
    base = $signed({2'b0, count, 7'b0}) - 12'sd384;
    if (shifted && count != 0) base = base + 12'sd64;
    return base + 12'(backend);
  endfunction

  function automatic logic signed [11:0] saturate(input logic signed [15:0] value);
    if (value > 16'sd2047) return 12'sd2047;
    if (value < -16'sd2048) return -12'sd2048;
    return value[11:0];
  endfunction

  // Outside a trim only the pin watch is clocked: every other register changes only on
  // trim_start's edge or while the engine is busy, and a clock gate stops them elsewhere. In the
  // sub-cell store each register group has a clock gate of its own, opened only in the cycle
  // that writes it, and one shared write bus, so that a trim clocks one sub-cell a conversion
  // and not all 26 (power budget). The store's gates take the free-running clock: behind the
  // run gate they would draw 0.12 mW less between trims, but the route then ended with two
  // nets over the fanout limit (notes, Trim engine: power).
  logic run_clk;

  // Codes and modes wait LATENCY conversions for their backend words

  logic [LATENCY-1:0][13:0] line;
  logic [5:0] late_code_a, late_code_b;
  logic late_mode_a, late_mode_b;

  always_ff @(posedge run_clk or negedge rst_n)
    if (!rst_n) line <= '0;
    else begin
      line[0] <= {mode_q_b, mode_q_a, code_b, code_a};
      for (int i = 1; i < LATENCY; i++) line[i] <= line[i - 1];
    end

  assign {late_mode_b, late_mode_a, late_code_b, late_code_a} = line[LATENCY - 1];

  // Pin watch

  logic start_previous, mode_previous_a, mode_previous_b;
  logic start, mode_change, same_mode, busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {start_previous, mode_previous_a, mode_previous_b} <= '0;
    else {start_previous, mode_previous_a, mode_previous_b} <= {trim_start, mode_q_a, mode_q_b};

  assign start = trim_start && !start_previous;
  assign mode_change = mode_q_a != mode_previous_a || mode_q_b != mode_previous_b;
  assign same_mode = mode_q_a == mode_q_b;
  assign busy = state != IDLE;

  clock_gate run_gate (.clk, .enable(start || busy), .gated(run_clk));

  // Sorting

  logic a_plain;
  logic [2:0] count_a, count_b;
  logic signed [11:0] word_a, word_b;
  logic [3:0] region;
  logic signed [8:0] plain, low_new, high_new, middle;
  logic signed [9:0] span;
  logic signed [9:0] shift;
  logic signed [8:0] split_now;
  logic restart, upper;
  logic [4:0] target;

  // the store's read views, packed, so that each element is a plain wire from its own register
  logic [SUBCELLS-1:0][13:0] sum_a, sum_b;
  logic [SUBCELLS-1:0][3:0] filled;
  logic [CELLS-1:0][8:0] lowest, highest, split;
  logic [CELLS-1:0] seen;
  logic all_full;

  assign count_a = ones(late_code_a);
  assign count_b = ones(late_code_b);
  assign word_a = word(count_a, late_mode_a, be_a);
  assign word_b = word(count_b, late_mode_b, be_b);
  assign region = {1'b0, count_a} + {1'b0, count_b};
  assign plain = a_plain ? be_a : be_b;
  assign low_new = seen[region] && $signed(lowest[region]) < plain ? lowest[region] : plain;
  assign high_new = seen[region] && $signed(highest[region]) > plain ? highest[region] : plain;
  assign span = 10'(low_new) + 10'(high_new);
  assign middle = 9'(span >>> 1);

  // A cell starts its sums afresh whenever the middle of its range leaves the split they were
  // sorted by, because a locked sine drifts slowly through a cell and the first samples would
  // otherwise all land on one side of a split that is still moving.
  assign shift = 10'(middle) - 10'($signed(split[region]));
  assign restart = !seen[region] || shift > 10'sd2 || shift < -10'sd2;
  assign split_now = restart ? middle : split[region];
  assign upper = plain > split_now;
  assign target = {region, upper};

  always_comb begin
    all_full = 1'b1;
    for (int i = 0; i < SUBCELLS; i++) if (filled[i] != 4'(SAMPLES)) all_full = 1'b0;
  end

  // Arithmetic registers

  logic [15:0] elapsed;
  logic [7:0] discard;
  logic [3:0] index;
  logic signed [14:0] low_a, low_b, previous_a, previous_b;
  logic signed [15:0] delta_b;
  logic negative_a;
  logic [23:0] slope_total;
  logic [QUOTIENT-1:0] mean;

  logic [DIVISOR:0] remainder;
  logic [QUOTIENT-1:0] quotient;
  logic [DIVISOR-1:0] divisor;
  logic saturated, negate;
  logic [2:0] step;

  logic [31:0] product;
  logic [15:0] multiplier;
  logic [14:0] multiplicand;

  // Sub-cell read port, shared by sorting and arithmetic

  logic [4:0] pick;
  logic signed [13:0] pick_a, pick_b;

  always_comb
    case (state)
      SLOPE_LOW, JUMP_LOW: pick = {index, 1'b0};
      SLOPE_HIGH, JUMP_HIGH: pick = {index, 1'b1};
      default: pick = target;
    endcase

  assign pick_a = sum_a[pick];
  assign pick_b = sum_b[pick];

  // Spreads and jumps

  logic signed [14:0] spread_a, spread_b, region_a, cell_b;
  logic signed [15:0] step_a, step_b;
  logic signed [33:0] error_term;
  logic [33:0] error_size;
  logic owner_b;
  logic signed [20:0] jump_value;
  logic signed [11:0] jump;

  assign spread_a = 15'(pick_a) - low_a;
  assign spread_b = 15'(pick_b) - low_b;
  assign region_a = 15'(pick_a) + low_a;
  assign cell_b = 15'(pick_b) + low_b;
  assign step_a = 16'(region_a) - 16'(previous_a);
  assign step_b = 16'(cell_b) - 16'(previous_b);

  // Boundary k (between cells k-1 and k) is a plain threshold when k is odd.
  assign owner_b = index[0] ? !a_plain : a_plain;
  logic signed [33:0] scaled_b, part_a;
  assign scaled_b = {{3{delta_b[15]}}, delta_b, 15'b0};
  assign part_a = $signed({2'b00, product});
  assign error_term = negative_a ? scaled_b + part_a : scaled_b - part_a;
  assign error_size = error_term < 0 ? 34'(-error_term) : 34'(error_term);

  assign jump_value = negate ? -21'(saturated ? {QUOTIENT{1'b1}} : quotient)
                             : 21'(saturated ? {QUOTIENT{1'b1}} : quotient);
  assign jump = saturate(jump_value > 21'sd32767 ? 16'sd32767
                         : jump_value < -21'sd32768 ? -16'sd32768 : 16'(jump_value));

  // Divider load: rounded quotient of n / d as floor((2n + d) / 2d)

  logic load;
  logic [NUMERATOR-2:0] load_numerator;
  logic [DIVISOR-2:0] load_denominator;
  logic [NUMERATOR-1:0] rounded;
  logic [DIVISOR-1:0] doubled;

  always_comb begin
    load = 1'b0;
    load_numerator = '0;
    load_denominator = '0;
    case (state)
      SLOPE_HIGH: begin
        load = 1'b1;
        load_numerator = 35'(spread_b) << 15;
        load_denominator = 19'(spread_a);
      end
      SLOPE_ADD: begin
        load = 1'b1;
        load_numerator = 35'(slope_total + 24'(saturated ? {QUOTIENT{1'b1}} : quotient));
        load_denominator = 19'(CELLS);
      end
      JUMP_SCALE: begin
        load = 1'b1;
        load_numerator = owner_b ? 35'(error_size) : 35'(error_size) << 2;
        load_denominator = owner_b ? 19'(B_SCALE) : 19'(mean) * 19'd5;
      end
      default: ;
    endcase
    rounded = {load_numerator, 1'b0} + 36'(load_denominator);
    doubled = {load_denominator, 1'b0};
  end

  // Divider and multiplier steps

  typedef struct packed {
    logic [DIVISOR:0] remainder;
    logic [QUOTIENT-1:0] quotient;
  } division_t;

  function automatic division_t divide_steps(input logic [DIVISOR:0] remainder,
                                             input logic [QUOTIENT-1:0] quotient,
                                             input logic [DIVISOR-1:0] divisor);
    logic [DIVISOR:0] trial;
    for (int i = 0; i < STEPS; i++) begin
      trial = {remainder[DIVISOR-1:0], quotient[QUOTIENT-1]};
      quotient = quotient << 1;
      if (trial >= {1'b0, divisor}) begin
        trial = trial - {1'b0, divisor};
        quotient[0] = 1'b1;
      end
      remainder = trial;
    end
    return {remainder, quotient};
  endfunction

  function automatic logic [31:0] multiply_steps(input logic [31:0] product,
                                                 input logic [15:0] multiplier,
                                                 input logic [14:0] multiplicand);
    for (int i = 0; i < STEPS; i++) begin
      product = (product << 1) + (multiplier[15] ? 32'(multiplicand) : 32'd0);
      multiplier = multiplier << 1;
    end
    return product;
  endfunction

  division_t division_next;
  assign division_next = divide_steps(remainder, quotient, divisor);

  // Offsets from the stored jumps

  // Boundary k's jump is stored in sum_a[2(k-1)], so a plain threshold i sits in sum_a[4(i-1)]
  // and a shifted threshold i in sum_a[4i-2].
  function automatic logic [6:0][11:0] offsets(input logic signed [5:0][11:0] jumps);
    logic signed [15:0] up, down;
    logic [6:0][11:0] result;
    result[3] = '0;
    up = '0;
    down = '0;
    for (int i = 4; i <= 6; i++) begin
      up = up + 16'($signed(jumps[i - 1]));
      result[i] = saturate(up);
    end
    for (int i = 2; i >= 0; i--) begin
      down = down - 16'($signed(jumps[i]));
      result[i] = saturate(down);
    end
    return result;
  endfunction

  logic signed [5:0][11:0] plain_jumps, shifted_jumps;
  for (genvar i = 0; i < 6; i++) begin : threshold
    assign plain_jumps[i] = sum_a[4 * i][11:0];
    assign shifted_jumps[i] = sum_a[4 * i + 2][11:0];
  end

  // Control

  always_ff @(posedge run_clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      trim_done <= 1'b0;
      trim_error <= 1'b0;
      offset_a <= '0;
      offset_b <= '0;
      slope <= 16'h8000;
      a_plain <= 1'b1;
      elapsed <= '0;
      discard <= '0;
      index <= '0;
    end else begin
      if (mode_change) discard <= 8'(LATENCY);

      if (start) begin
        state <= COLLECT;
        trim_done <= 1'b0;
        trim_error <= 1'b0;
        a_plain <= !mode_q_a;
        elapsed <= '0;
        discard <= 8'(LATENCY);
      end else if (busy && (mode_change || state == COLLECT && same_mode)) begin
        state <= IDLE;
        trim_done <= 1'b1;
        trim_error <= 1'b1;
      end else
        case (state)
          COLLECT:
            if (all_full) begin
              state <= SLOPE_LOW;
              index <= '0;
            end else if (elapsed == 16'hFFFF) begin
              state <= IDLE;
              trim_done <= 1'b1;
              trim_error <= 1'b1;
            end else begin
              elapsed <= elapsed + 16'd1;
              if (discard != 0 && !mode_change) discard <= discard - 8'd1;
            end

          SLOPE_LOW: state <= SLOPE_HIGH;

          SLOPE_HIGH:
            if (spread_a <= 0 || spread_b <= 0) begin
              state <= IDLE;
              trim_done <= 1'b1;
              trim_error <= 1'b1;
            end else state <= SLOPE_DIVIDE;

          SLOPE_DIVIDE: if (step == 3'(QUOTIENT / STEPS - 1)) state <= SLOPE_ADD;

          SLOPE_ADD:
            if (index == 4'(CELLS - 1)) state <= MEAN_DIVIDE;
            else begin
              index <= index + 4'd1;
              state <= SLOPE_LOW;
            end

          MEAN_DIVIDE: if (step == 3'(QUOTIENT / STEPS - 1)) state <= MEAN_CHECK;

          // Slope ratios outside 0.5 to 2 cannot come from two working halves.
          MEAN_CHECK:
            if (saturated || quotient < QUOTIENT'(1 << 14) || quotient >= QUOTIENT'(1 << 16)) begin
              state <= IDLE;
              trim_done <= 1'b1;
              trim_error <= 1'b1;
            end else begin
              state <= JUMP_LOW;
              index <= '0;
            end

          JUMP_LOW: state <= JUMP_HIGH;

          JUMP_HIGH:
            if (index == 0) begin
              index <= 4'd1;
              state <= JUMP_LOW;
            end else state <= JUMP_MULTIPLY;

          JUMP_MULTIPLY: if (step == 3'(16 / STEPS - 1)) state <= JUMP_SCALE;

          JUMP_SCALE: state <= JUMP_DIVIDE;

          JUMP_DIVIDE: if (step == 3'(QUOTIENT / STEPS - 1)) state <= JUMP_STORE;

          JUMP_STORE:
            if (index == 4'(CELLS - 1)) state <= FINISH;
            else begin
              index <= index + 4'd1;
              state <= JUMP_LOW;
            end

          FINISH: begin
            state <= IDLE;
            trim_done <= 1'b1;
            trim_error <= 1'b0;
            slope <= mean[15:0];
            offset_a <= a_plain ? offsets(plain_jumps) : offsets(shifted_jumps);
            offset_b <= a_plain ? offsets(shifted_jumps) : offsets(plain_jumps);
          end

          default: ;
        endcase
    end

  // Datapath

  logic accumulate;
  assign accumulate = state == COLLECT && !start && !mode_change && !same_mode && !all_full
                      && elapsed != 16'hFFFF && discard == 0;

  always_ff @(posedge run_clk) begin
    step <= step + 3'd1;

    if (load) begin
      saturated <= (rounded >> QUOTIENT) >= NUMERATOR'(doubled);
      remainder <= (DIVISOR + 1)'(rounded >> QUOTIENT);
      quotient <= rounded[QUOTIENT-1:0];
      divisor <= doubled;
      step <= '0;
    end else if (state == SLOPE_DIVIDE || state == MEAN_DIVIDE || state == JUMP_DIVIDE) begin
      remainder <= division_next.remainder;
      quotient <= division_next.quotient;
    end

    case (state)
      SLOPE_LOW: begin
        low_a <= 15'(pick_a);
        low_b <= 15'(pick_b);
      end
      SLOPE_ADD: begin
        slope_total <= index == 0 ? 24'(saturated ? {QUOTIENT{1'b1}} : quotient)
                                  : slope_total + 24'(saturated ? {QUOTIENT{1'b1}} : quotient);
      end
      MEAN_CHECK: mean <= quotient;
      JUMP_LOW: begin
        low_a <= 15'(pick_a);
        low_b <= 15'(pick_b);
      end
      JUMP_HIGH: begin
        previous_a <= region_a;
        previous_b <= cell_b;
        delta_b <= step_b;
        negative_a <= step_a < 0;
        multiplicand <= 15'(step_a < 0 ? -step_a : step_a);
        multiplier <= mean[15:0];
        product <= '0;
        step <= '0;
      end
      JUMP_MULTIPLY: begin
        product <= multiply_steps(product, multiplier, multiplicand);
        multiplier <= multiplier << STEPS;
      end
      JUMP_SCALE: negate <= owner_b ? error_term < 0 : error_term > 0;
      default: ;
    endcase
  end

  // Sub-cell store

  // A sample goes into its target sub-cell unless that is full and its split stays; a restart
  // also empties the cell's other sub-cell. A jump replaces the sum of its boundary's sub-cell.
  logic full_target, sibling_empties;
  logic [4:0] sibling, jump_target;
  logic signed [13:0] sum_a_write, sum_b_write;
  logic [3:0] filled_write;

  assign full_target = filled[target] == 4'(SAMPLES);
  assign sibling = {region, !upper};
  assign sibling_empties = accumulate && restart;
  assign jump_target = {index - 4'd1, 1'b0};
  assign filled_write = restart ? 4'd1 : filled[target] + 4'd1;
  assign sum_a_write = state == JUMP_STORE ? 14'(jump)
                     : restart || filled[target] == 0 ? 14'(word_a) : sum_a[target] + 14'(word_a);
  assign sum_b_write = restart || filled[target] == 0 ? 14'(word_b) : sum_b[target] + 14'(word_b);

  always_ff @(posedge run_clk)
    if (start) seen <= '0;
    else if (accumulate) seen[region] <= 1'b1;

  // Each sub-cell's and cell's registers are their own, read through the packed views above.
  for (genvar i = 0; i < SUBCELLS; i++) begin : subcell
    logic sorted, jumped, sum_a_clk, sum_b_clk, filled_clk;
    logic signed [13:0] sum_a_q, sum_b_q;
    logic [3:0] filled_q;
    assign sorted = accumulate && target == 5'(i) && (restart || !full_target);
    assign jumped = state == JUMP_STORE && jump_target == 5'(i);

    clock_gate sum_a_gate (.clk, .enable(sorted || jumped), .gated(sum_a_clk));
    clock_gate sum_b_gate (.clk, .enable(sorted), .gated(sum_b_clk));
    clock_gate filled_gate (.clk, .enable(start || sorted || sibling_empties && sibling == 5'(i)),
                            .gated(filled_clk));

    always_ff @(posedge sum_a_clk) sum_a_q <= sum_a_write;
    always_ff @(posedge sum_b_clk) sum_b_q <= sum_b_write;
    always_ff @(posedge filled_clk) filled_q <= sorted ? filled_write : 4'd0;
    assign sum_a[i] = sum_a_q;
    assign sum_b[i] = sum_b_q;
    assign filled[i] = filled_q;
  end

  for (genvar c = 0; c < CELLS; c++) begin : cell_range
    logic range_clk;
    logic signed [8:0] lowest_q, highest_q, split_q;
    clock_gate range_gate (.clk, .enable(accumulate && region == 4'(c)), .gated(range_clk));

    always_ff @(posedge range_clk) begin
      lowest_q <= low_new;
      highest_q <= high_new;
      split_q <= split_now;
    end
    assign lowest[c] = lowest_q;
    assign highest[c] = highest_q;
    assign split[c] = split_q;
  end

endmodule
