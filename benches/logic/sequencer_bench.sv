// Sequencer self-checking bench
`timescale 1ns / 1ps

module sequencer_bench;

  parameter int SEED = 20240611;

  // Take the signed untrimmed offset spread of the comparator's mismatch runs
  parameter real OFFSET_SIGMA_MV = 2.7;

  // Take the smallest trim step of the corners, where noise upsets the search most
  parameter real TRIM_STEP_MV = 0.53;

  // Use the comparator noise of the SNDR budget until the model's .noise estimate replaces it
  parameter real NOISE_MV = 0.43;

  // Scale one code to the comparator input as the DAC does, 1.0 V over 527 + p units with p near 21
  parameter real LSB_MV = 1.82;

  localparam real HALF_PERIOD = 3.846;
  localparam real DECISION_NS = 2.0;
  localparam int VOTES = 8;
  localparam int TRIM_BITS = 6;
  localparam int SEARCH_DECISIONS = TRIM_BITS * VOTES;
  localparam int CONVERSION_CYCLES = 13;
  localparam int FIRST_CODE_SEARCHED = 2 + 24 + 3 + TRIM_BITS * (VOTES + 1) + 14;
  localparam int FIRST_CODE_PRESET = 2 + 24 + 3 + 14;
  localparam int POWER_DOWN_CYCLES = FIRST_CODE_SEARCHED + CONVERSION_CYCLES;

  // Allow two codes with noise on, for a decision of the binary tail taken within a few sigma
  localparam int CODE_TOLERANCE = 2;

  localparam int PRINTED_FAILURES = 40;

  // Number the synchroniser's wait after the sequencer's five modes
  localparam int SYNC_STATE = 5;
  localparam int STATES = 6;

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

  int failures = 0;
  int edges = 0;
  logic clock_on = 1'b1;

  // comparator model
  real offset_mv = 0.0;
  real noise_mv = NOISE_MV;
  real input_lsb = 0.0;
  real held_lsb = 0.0;
  int noise_seed = SEED;
  int mismatch_seed = SEED + 1;
  int input_seed = SEED + 2;
  logic pending = 1'b0;
  logic decided = 1'b0;

  // search record
  int forced_ones = -1;
  int forced_group = -1;
  int search_decisions = 0;
  int group_ones = 0;
  int replay_code = 0;

  // conversion record
  logic [10:0] decisions = 11'd0;
  int decision_count = 0;
  int codes = 0;
  int first_code_edge = -1;
  int last_code_edge = -1;
  int code_tolerance = CODE_TOLERANCE;
  real inputs [$];
  real known_inputs [$] = '{0.3, -0.3, 0.7, -0.7, 1.5, -1.5, 100.25, -100.75, 255.5, -255.5, 300.4, -300.6,
                            511.2, -511.7, 520.3, -520.3, 560.0, -560.0, 700.0, -700.0};
  int next_input = 0;

  // search targets
  int targets [$] = '{0, 1, 2, 15, 16, 17, 31, 32, 33, 47, 48, 62, 63};

  // power-down coverage
  bit [STATES-1:0] covered [0:1];

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINTED_FAILURES) $display("FAIL at %0t ps: %s", $time, message);
    if (failures == PRINTED_FAILURES + 1) $display("further failures are counted and not printed");
  endtask

  function automatic int weight(input int k);
    case (k)
      0: return 228;
      1: return 130;
      2: return 74;
      3: return 42;
      4: return 24;
      5: return 14;
      6: return 8;
      7: return 4;
      8: return 2;
      default: return 1;
    endcase
  endfunction

  // Subtract a weight whose dnp is high, because dnp takes the positive bottom plate to vss and lowers topp
  function automatic int dac_units();
    int units = 0;
    for (int k = 0; k < 10; k++)
      if (sw[k] === 1'b1) units += (int'(dnp[k]) - int'(dnn[k])) * weight(k);
    return units;
  endfunction

  function automatic real threshold_mv(input int code_in_use, input logic half_step);
    return offset_mv + TRIM_STEP_MV * (code_in_use - 32) - (half_step ? TRIM_STEP_MV / 2.0 : 0.0);
  endfunction

  // Find the highest code whose threshold, half step included, is still below zero
  function automatic int ideal_trim();
    int best = 0;
    for (int candidate = 0; candidate < 64; candidate++)
      if (threshold_mv(candidate, 1'b1) < 0.0) best = candidate;
    return best;
  endfunction

  // Decode as the architecture's Conversion section states
  function automatic int reference_code(input logic [10:0] bits);
    int threshold = 0;
    int result;
    for (int k = 0; k < 10; k++) threshold += (bits[k] ? 1 : -1) * weight(k);
    result = 512 + threshold + int'(bits[10]) - 1;
    if (result < 0) return 0;
    if (result > 1023) return 1023;
    return result;
  endfunction

  // Code of a noiseless comparator with the offset left at the code in use
  function automatic int ideal_code(input real input_in_lsb);
    real effective;
    int result;
    effective = input_in_lsb - threshold_mv(int'(trim), 1'b0) / LSB_MV;
    result = $rtoi($ceil(512.0 + effective)) - 1;
    if (result < 0) return 0;
    if (result > 1023) return 1023;
    return result;
  endfunction

  // Spread the high votes of a tie case over the eight decisions
  function automatic int votes_of(input int ones, input int position);
    return ((position + 1) * ones) / VOTES - (position * ones) / VOTES;
  endfunction

  // Run the clock while allowed
  always #HALF_PERIOD if (clock_on) clk_seq = ~clk_seq;

  always @(posedge clk_seq) edges++;

  // Take the input at the sampling instant, the falling edge that ends samp
  always @(negedge clk_seq) begin
    if (enable && samp_b === 1'b1) begin
      held_lsb = input_lsb;
      decisions = 11'd0;
      decision_count = 0;
    end
  end

  // Decide in the high phase as the StrongARM does
  // cmp is outp, high while topp is above topn by more than the trimmed offset
  always @(posedge clk_seq) begin
    real residue_mv;
    real noise;
    int group;
    int position;
    int trial_code;
    decided = 1'b0;
    if (enable && cmp_en === 1'b1) begin
      residue_mv = (cal_hold === 1'b1 || cal_a === 1'b1) ? 0.0 : (held_lsb - dac_units()) * LSB_MV;
      noise = noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      pending = residue_mv - threshold_mv(int'(trim), half) + noise > 0.0;
      decided = 1'b1;

      // Replay the search from the decisions that it was given
      if (half === 1'b1) begin
        group = search_decisions / VOTES;
        position = search_decisions % VOTES;
        if (cal_hold !== 1'b1) fail("cal_switch open during a search decision");
        if (group >= TRIM_BITS) begin
          fail($sformatf("search decision %0d beyond the %0d expected", search_decisions + 1,
                         SEARCH_DECISIONS));
        end else begin
          // Replace the decision by a set count of high votes in a tie case
          if (forced_ones >= 0 && (forced_group < 0 || forced_group == group))
            pending = votes_of(forced_ones, position) != 0;

          // Check the code under trial
          if (position == 0) group_ones = 0;
          trial_code = replay_code | (32 >> group);
          if (trim !== 6'(trial_code))
            fail($sformatf("trim %0d during the votes for bit %0d, expected %0d", trim, TRIM_BITS - 1 - group,
                           trial_code));

          // Keep the bit on a majority of high votes
          group_ones += int'(pending);
          if (position == VOTES - 1 && group_ones > VOTES / 2) replay_code = trial_code;
        end
        search_decisions++;
      end else if (decision_count < 11) begin
        decisions[decision_count] = pending;
        decision_count++;
      end else begin
        fail("more than 11 conversion decisions after one sampling instant");
      end
    end
  end

  // Latch the decision before the falling edge
  always @(posedge clk_seq) begin
    #DECISION_NS;
    if (enable && decided) cmp = pending;
  end

  // Force the comparator's latch while enable is low
  always @(enable) if (!enable) cmp = 1'b0;

  // Check each code against the decoding of the decisions that made it
  always @(posedge clk_seq) begin
    #1;
    if (enable && valid === 1'b1) begin
      if (codes == 0) first_code_edge = edges;
      else if (edges - last_code_edge != CONVERSION_CYCLES)
        fail($sformatf("code %0d came %0d cycles after the last", codes, edges - last_code_edge));
      last_code_edge = edges;
      if (decision_count != 11) begin
        fail($sformatf("code %0d came after %0d decisions", codes, decision_count));
      end else begin
        if (code !== 10'(reference_code(decisions)))
          fail($sformatf("decisions %011b gave code %0d, the decoding gives %0d", decisions, code,
                         reference_code(decisions)));
        if (code > ideal_code(held_lsb) + code_tolerance || code + code_tolerance < ideal_code(held_lsb))
          fail($sformatf("input %.3f LSB gave code %0d, more than %0d from %0d", held_lsb, code,
                         code_tolerance, ideal_code(held_lsb)));
      end
      codes++;
      if (next_input < inputs.size()) begin
        input_lsb = inputs[next_input];
        next_input++;
      end
    end
  end

  task automatic power_down();
    clock_on = 1'b1;
    #1 enable = 1'b0;
    repeat (2) @(posedge clk_seq);
  endtask

  // Wake up in the low phase and wait for a number of codes
  task automatic wake_up(input logic skip, input int preset, input int wanted);
    int limit;
    cal_skip = skip;
    trim_in = 6'(preset);
    search_decisions = 0;
    replay_code = 0;
    codes = 0;
    first_code_edge = -1;
    last_code_edge = -1;
    decision_count = 0;
    @(negedge clk_seq);
    #1 enable = 1'b1;
    edges = 0;
    limit = FIRST_CODE_SEARCHED + CONVERSION_CYCLES * wanted + 4;
    for (int cycle = 0; cycle < limit && codes < wanted; cycle++) @(posedge clk_seq);
    #2;
    if (codes < wanted) fail($sformatf("%0d codes within %0d cycles of enable, expected %0d", codes, limit,
                                       wanted));
  endtask

  task automatic trim_case(input string label, input real offset, input real noise, input int expected,
                           input int tolerance);
    offset_mv = offset;
    noise_mv = noise;
    input_lsb = 0.0;
    inputs.delete();
    next_input = 0;
    wake_up(1'b0, 0, 1);
    if (search_decisions != SEARCH_DECISIONS)
      fail($sformatf("%s: %0d search decisions, expected %0d", label, search_decisions, SEARCH_DECISIONS));
    if (trim_out !== 6'(replay_code))
      fail($sformatf("%s: trim_out %0d, the votes given select %0d", label, trim_out, replay_code));
    if (trim !== trim_out) fail($sformatf("%s: trim %0d differs from trim_out %0d", label, trim, trim_out));
    if (half !== 1'b0) fail($sformatf("%s: half step still connected after the search", label));
    if (int'(trim_out) > expected + tolerance || int'(trim_out) + tolerance < expected)
      fail($sformatf("%s: the search found %0d, expected %0d within %0d", label, trim_out, expected,
                     tolerance));
    if (first_code_edge != FIRST_CODE_SEARCHED)
      fail($sformatf("%s: first code %0d cycles after enable, expected %0d", label, first_code_edge,
                     FIRST_CODE_SEARCHED));
    $display("trim search %s: found %0d, expected %0d", label, trim_out, expected);
    power_down();
  endtask

  task automatic conversion_run(input string label, input logic skip, input int preset, input real offset,
                                input real noise, input int tolerance, input int random_inputs);
    int earlier_failures;
    earlier_failures = failures;
    offset_mv = offset;
    noise_mv = noise;
    code_tolerance = tolerance;
    inputs.delete();
    foreach (known_inputs[i]) inputs.push_back(known_inputs[i]);
    for (int i = 0; i < random_inputs; i++)
      inputs.push_back($dist_uniform(input_seed, -540000, 540000) / 1000.0);
    input_lsb = inputs[0];
    next_input = 1;
    wake_up(skip, preset, inputs.size());
    if (skip && search_decisions != 0) fail($sformatf("%s: the search ran with cal_skip high", label));
    if (skip && (trim_out !== 6'(preset) || trim !== 6'(preset)))
      fail($sformatf("%s: trim %0d and trim_out %0d after loading trim_in %0d", label, trim, trim_out, preset));
    if (first_code_edge != (skip ? FIRST_CODE_PRESET : FIRST_CODE_SEARCHED))
      fail($sformatf("%s: first code %0d cycles after enable", label, first_code_edge));
    $display("conversions %s: %0d codes, trim %0d, %0d checks failed", label, codes, trim_out,
             failures - earlier_failures);
    code_tolerance = CODE_TOLERANCE;
    power_down();
  endtask

  // Check every output that power-down forces
  task automatic check_forced(input string label);
    if (samp_a !== 1'b0 || samp_b !== 1'b0) fail($sformatf("%s: samp_a %b samp_b %b", label, samp_a, samp_b));
    if (cal_a !== 1'b0 || cal_hold !== 1'b1) fail($sformatf("%s: cal_a %b cal_hold %b", label, cal_a, cal_hold));
    if (cmp_en !== 1'b0) fail($sformatf("%s: cmp_en %b", label, cmp_en));
    if (vcm_en !== 1'b0 || vcm_fast !== 1'b0)
      fail($sformatf("%s: vcm_en %b vcm_fast %b", label, vcm_en, vcm_fast));
    if (half !== 1'b0) fail($sformatf("%s: half %b", label, half));
    if (sw !== 10'd0 || dnp !== 10'd0 || dnn !== 10'd0)
      fail($sformatf("%s: sw %b dnp %b dnn %b", label, sw, dnp, dnn));
    if (valid !== 1'b0) fail($sformatf("%s: valid %b", label, valid));
  endtask

  // Power down a given number of clock edges after enable
  task automatic power_down_at(input int half_cycles, input logic stop_clock);
    int state;
    string label;
    offset_mv = 0.0;
    noise_mv = NOISE_MV;
    cal_skip = 1'b0;
    search_decisions = 0;
    replay_code = 0;
    codes = 0;
    @(negedge clk_seq);
    #1 enable = 1'b1;
    repeat (half_cycles) @(clk_seq);
    #1;
    state = (dut.run === 1'b1) ? int'(dut.mode) : SYNC_STATE;
    if (state >= 0 && state < STATES) covered[stop_clock][state] = 1'b1;
    label = $sformatf("power-down %0d half cycles after enable, state %0d, clock %s", half_cycles, state,
                      stop_clock ? "stopped" : "running");
    if (stop_clock) begin
      clock_on = 1'b0;
      #1;
    end
    enable = 1'b0;
    #0.1 check_forced({label, ", at once"});
    if (stop_clock) begin
      #20 check_forced({label, ", 20 ns later"});
      clock_on = 1'b1;
    end
    repeat (3) @(posedge clk_seq);
    #1 check_forced({label, ", three cycles later"});
  endtask

  initial begin
    real offset;

    // Hold enable low for a few cycles
    repeat (3) @(posedge clk_seq);
    $display("sequencer bench: seed %0d, offset sigma %.2f mV, trim step %.2f mV, noise %.2f mV rms", SEED,
             OFFSET_SIGMA_MV, TRIM_STEP_MV, NOISE_MV);

    // Search towards end and middle codes, without and with noise
    // Allow one code with noise on, because a vote at half a step from its threshold can go either way
    foreach (targets[i]) begin
      offset = TRIM_STEP_MV * (32 - targets[i]);
      trim_case($sformatf("towards %0d, noise off", targets[i]), offset, 0.0, targets[i], 0);
      trim_case($sformatf("towards %0d, noise on", targets[i]), offset, NOISE_MV, targets[i], 1);
    end
    trim_case("beyond code 0", TRIM_STEP_MV * 40, NOISE_MV, 0, 0);
    trim_case("beyond code 63", -TRIM_STEP_MV * 40, NOISE_MV, 63, 0);

    // Search mismatch samples of the offset
    for (int sample = 0; sample < 8; sample++) begin
      offset = OFFSET_SIGMA_MV * $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
      offset_mv = offset;
      trim_case($sformatf("mismatch sample %0d, %.2f mV", sample, offset), offset, NOISE_MV, ideal_trim(), 1);
    end

    // Tie and near-tie votes
    forced_group = -1;
    forced_ones = 4;
    trim_case("votes 4 to 4 at every bit", 0.0, 0.0, 0, 0);
    forced_ones = 5;
    trim_case("votes 5 to 3 at every bit", 0.0, 0.0, 63, 0);
    forced_ones = 3;
    trim_case("votes 3 to 5 at every bit", 0.0, 0.0, 0, 0);
    forced_group = 0;
    forced_ones = 4;
    trim_case("votes 4 to 4 at bit 5, offset for 50", TRIM_STEP_MV * (32 - 50), 0.0, 31, 0);
    forced_ones = 5;
    trim_case("votes 5 to 3 at bit 5, offset for 10", TRIM_STEP_MV * (32 - 10), 0.0, 32, 0);
    forced_group = 5;
    forced_ones = 4;
    trim_case("votes 4 to 4 at bit 0, offset for 33", TRIM_STEP_MV * (32 - 33), 0.0, 32, 0);
    forced_ones = 5;
    trim_case("votes 5 to 3 at bit 0, offset for 30", TRIM_STEP_MV * (32 - 30), 0.0, 31, 0);
    forced_ones = -1;
    forced_group = -1;

    // Convert known and random inputs
    conversion_run("preset 32, no offset, noise off", 1'b1, 32, 0.0, 0.0, 0, 10);
    conversion_run("after the search, noise on", 1'b0, 0, OFFSET_SIGMA_MV * 0.8, NOISE_MV, CODE_TOLERANCE, 10);
    conversion_run("preset 45 with cal_skip, noise on", 1'b1, 45, -1.1, NOISE_MV, CODE_TOLERANCE, 4);
    conversion_run("preset 0 with cal_skip, noise off", 1'b1, 0, 0.0, 0.0, 0, 2);
    conversion_run("preset 63 with cal_skip, noise off", 1'b1, 63, 0.0, 0.0, 0, 2);
    conversion_run("after a preset wake-up, search again", 1'b0, 63, -OFFSET_SIGMA_MV, NOISE_MV,
                   CODE_TOLERANCE, 2);

    // Power down in every state, with the clock running and stopped
    covered[0] = '0;
    covered[1] = '0;
    for (int stop_clock = 0; stop_clock < 2; stop_clock++) begin
      int earlier_failures;
      earlier_failures = failures;
      for (int point = 0; point < 2 * POWER_DOWN_CYCLES; point++) power_down_at(point, stop_clock[0]);
      $display("power-down with the clock %s: %0d entries, states hit %b, %0d checks failed",
               stop_clock ? "stopped" : "running", 2 * POWER_DOWN_CYCLES, covered[stop_clock],
               failures - earlier_failures);
      if (covered[stop_clock] != '1)
        fail($sformatf("power-down reached states %b of the %0d", covered[stop_clock], STATES));
    end

    // Search once more after the interrupted wake-ups
    trim_case("after the power-down entries", TRIM_STEP_MV * (32 - 20), 0.0, 20, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
