// Sequencer reset test
`timescale 1ns / 1ps

module reset_test;

  parameter int SEED = 20240611;

  localparam real HALF_PERIOD = 3.846;
  localparam real DECISION_NS = 2.0;
  localparam int OUTPUT_BITS = 61;
  localparam int RUN_CYCLES = 97 + 3 * 13;
  localparam int PRESET_CYCLES = 43 + 13 + 6;

  logic       clk_seq = 1'b0;
  logic       enable;
  logic       cal_skip = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] trim_in = 6'd0;
  logic       samp_a, samp_b, cal_a, cal_hold, cmp_en, vcm_en, vcm_fast, half;
  logic [5:0] trim, trim_out;
  logic [9:0] sw, dnp, dnn, code;
  logic       valid;

  sar_sequencer dut (.*);

  logic clock_on = 1'b0;
  int decision_seed = SEED;
  int checks = 0;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;

  // Order the outputs as the d_cosim wrapper does
  wire [OUTPUT_BITS-1:0] outputs = {trim_out, valid, code, dnn, dnp, sw, trim, half, vcm_fast, vcm_en, cmp_en,
                                    cal_hold, cal_a, samp_b, samp_a};

  function automatic string output_name(input int index);
    if (index < 8) begin
      case (index)
        0: return "samp_a";
        1: return "samp_b";
        2: return "cal_a";
        3: return "cal_hold";
        4: return "cmp_en";
        5: return "vcm_en";
        6: return "vcm_fast";
        default: return "half";
      endcase
    end
    if (index < 14) return $sformatf("trim[%0d]", index - 8);
    if (index < 24) return $sformatf("sw[%0d]", index - 14);
    if (index < 34) return $sformatf("dnp[%0d]", index - 24);
    if (index < 44) return $sformatf("dnn[%0d]", index - 34);
    if (index < 54) return $sformatf("code[%0d]", index - 44);
    if (index == 54) return "valid";
    return $sformatf("trim_out[%0d]", index - 55);
  endfunction

  // Mark every output bit that is x or z
  task automatic check_known(input string label);
    checks++;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown_seen[index]) $display("unknown output %s %s", output_name(index), label);
        unknown_seen[index] = 1'b1;
      end
    end
  endtask

  // Run the clock while allowed
  always #HALF_PERIOD if (clock_on) clk_seq = ~clk_seq;

  // Give random decisions in the high phase, since any decision must leave the outputs known
  always @(posedge clk_seq) begin
    logic decision;
    if (enable === 1'b1 && cmp_en === 1'b1) begin
      decision = $dist_uniform(decision_seed, 0, 1);
      #DECISION_NS;
      if (enable === 1'b1) cmp = decision;
    end
  end

  // Force the comparator's latch while enable is low
  always @(enable) if (enable !== 1'b1) cmp = 1'b0;

  task automatic run_cycles(input int count, input string label);
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge clk_seq);
      #1 check_known(label);
      @(negedge clk_seq);
      #1 check_known(label);
    end
  endtask

  initial begin
    int unknown_outputs;

    // Power up with enable low and the clock stopped
    $display("reset test: power-up with enable low and the clock stopped");
    enable = 1'bx;
    #2 enable = 1'b0;
    #1 check_known("after power-up with the clock stopped");

    // Keep enable low with the clock running
    $display("reset test: enable low with the clock running");
    clock_on = 1'b1;
    run_cycles(4, "with enable low and the clock running");

    // Wake up, search and convert
    $display("reset test: wake-up with the trim search and three conversions");
    @(negedge clk_seq);
    #1 enable = 1'b1;
    run_cycles(RUN_CYCLES, "after the wake-up with the search");

    // Power down mid-conversion with the clock running
    $display("reset test: power-down with the clock running");
    @(posedge clk_seq);
    #1 enable = 1'b0;
    #0.1 check_known("at power-down with the clock running");
    run_cycles(3, "in power-down with the clock running");

    // Wake up with the preset trim
    $display("reset test: wake-up with cal_skip and trim_in 45");
    cal_skip = 1'b1;
    trim_in = 6'd45;
    @(negedge clk_seq);
    #1 enable = 1'b1;
    run_cycles(PRESET_CYCLES, "after the wake-up with cal_skip");

    // Power down mid-conversion with the clock stopped
    $display("reset test: power-down with the clock stopped");
    @(posedge clk_seq);
    #1 clock_on = 1'b0;
    #1 enable = 1'b0;
    #0.1 check_known("at power-down with the clock stopped");
    #50 check_known("in power-down with the clock stopped");

    unknown_outputs = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) unknown_outputs += unknown_seen[index];
    $display("reset test: %0d checks of %0d output bits", checks, OUTPUT_BITS);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
