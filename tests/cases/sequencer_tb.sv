// Sequencer logic check
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HALF_PERIOD = 3.846;
  localparam int CYCLE_LIMIT = 4000;

  logic       clk_seq = 1'b0;
  logic       enable = 1'b0;
  logic       cal_skip = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] trim_in = 6'd0;
  logic       samp_a, samp_b, cal_a, cal_hold, cmp_en, vcm_en, vcm_fast, half;
  logic [5:0] trim, trim_out;
  logic [9:0] sw, dnp, dnn, code;
  logic       valid;

  sar_sequencer dut (.*);

  logic [10:0] patterns [0:63];
  int pattern_count;
  int target;
  int tie;
  int stop_after;
  int edges;
  int decision;
  int conversion;
  int codes;
  int search_decisions;
  int overlaps;
  int unknowns;
  logic clock_on = 1'b1;
  logic tie_vote = 1'b0;

  // Run the clock while allowed
  always #HALF_PERIOD if (clock_on) clk_seq = ~clk_seq;

  // Model the comparator, which settles in the high phase
  always @(posedge clk_seq) begin
    edges++;
    if (cmp_en && half) begin
      search_decisions++;
      tie_vote = ~tie_vote;
      // Decide 1 while the offset in trim steps, trim - half/2 - target, is negative
      if (tie != 0) cmp <= #0.5 tie_vote;
      else cmp <= #0.5 (trim <= target);
    end else if (cmp_en) begin
      cmp <= #0.5 patterns[conversion % pattern_count][decision];
      if (decision == 10) begin
        decision = 0;
        conversion++;
      end else begin
        decision++;
      end
    end
  end

  // Report each code
  always @(posedge clk_seq) begin
    #1;
    if (valid) begin
      $display("code %0d %0d %0d", codes, code, edges);
      codes++;
    end
  end

  // Check that samp and cal never overlap in either phase
  always @(clk_seq) begin
    #1.5;
    if (enable && ((clk_seq ? samp_b : samp_a) && (cal_hold || (clk_seq && cal_a)))) overlaps++;
  end

  task automatic check_power_down(input string label);
    // Reduce by XOR because $isunknown of a concatenation reads 1 in Icarus 13
    unknowns = 0;
    if ((^{samp_a, samp_b, cal_a, cal_hold, cmp_en, vcm_en, vcm_fast, half, trim, sw, dnp, dnn, code,
           valid, trim_out}) === 1'bx)
      unknowns++;
    $display("%s_unknown %0d", label, unknowns);
    $display("%s_reset %0d", label,
             {samp_a, samp_b, cal_a, cmp_en, vcm_en, vcm_fast, half, sw, dnp, dnn, valid} == 0
             && cal_hold == 1'b1);
  endtask

  initial begin
    if (!$value$plusargs("target=%d", target)) target = 32;
    if (!$value$plusargs("tie=%d", tie)) tie = 0;
    if (!$value$plusargs("skip=%d", cal_skip)) cal_skip = 1'b0;
    if (!$value$plusargs("trim_in=%d", trim_in)) trim_in = 6'd0;
    if (!$value$plusargs("count=%d", pattern_count)) pattern_count = 1;
    if (!$value$plusargs("stop=%d", stop_after)) stop_after = pattern_count;
    for (int i = 0; i < 64; i++) patterns[i] = 11'd0;
    $readmemh("patterns.hex", patterns, 0, pattern_count - 1);

    // Hold enable low for a few cycles
    repeat (3) @(negedge clk_seq);
    check_power_down("start");

    // Wake up in the low phase
    #1 enable = 1'b1;
    edges = 0;
    for (int cycle = 0; cycle < CYCLE_LIMIT && codes < stop_after; cycle++) @(posedge clk_seq);
    #2;
    $display("trim_out %0d", trim_out);
    $display("search_decisions %0d", search_decisions);

    // Power down mid-conversion with the clock stopped
    wait (cmp_en);
    @(negedge clk_seq);
    #1 clock_on = 1'b0;
    #5 enable = 1'b0;
    #1 check_power_down("stopped");
    $display("overlaps %0d", overlaps);
    $display("done");
    $finish;
  end

endmodule
