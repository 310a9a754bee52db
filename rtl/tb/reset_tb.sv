`timescale 1ns / 1ps

// Reset test: the engine starts from unknown state and unknown inputs, rst_n is pulled low with
// the clock running, and every output bit is counted that is not 0 or 1, in reset and for twenty
// idle conversions after it.
module reset_tb;

  logic clk, rst_n, trim_start;
  logic [5:0] code_a, code_b;
  logic mode_q_a, mode_q_b;
  logic signed [8:0] be_a, be_b;
  logic [6:0][11:0] offset_a, offset_b;
  logic [15:0] slope;
  logic trim_done, trim_error;

  trim_engine #(.LATENCY(4)) engine (.*);

  function automatic int unknown_bits();
    logic [2 * 84 + 16 + 2 - 1:0] outputs;
    int count;
    outputs = {offset_a, offset_b, slope, trim_done, trim_error};
    count = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    int worst;
    worst = 0;
    clk = 0;
    #3 rst_n = 0;
    repeat (3) begin
      #20 clk = 1;
      #30 clk = 0;
    end
    worst = unknown_bits();

    trim_start = 0;
    code_a = 6'b000111;
    code_b = 6'b000111;
    mode_q_a = 0;
    mode_q_b = 1;
    be_a = 0;
    be_b = 0;
    #20 rst_n = 1;
    repeat (20) begin
      #30 clk = 1;
      #20 clk = 0;
      if (unknown_bits() > worst) worst = unknown_bits();
    end
    $display("unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
