// SAR conversion sequencer

module sar_sequencer (
  input  logic       clk_seq,
  input  logic       enable,
  input  logic       cal_skip,
  input  logic       cmp,
  input  logic [5:0] trim_in,
  output logic       samp_a,
  output logic       samp_b,
  output logic       cal_a,
  output logic       cal_hold,
  output logic       cmp_en,
  output logic       vcm_en,
  output logic       vcm_fast,
  output logic       half,
  output logic [5:0] trim,
  output logic [9:0] sw,
  output logic [9:0] dnp,
  output logic [9:0] dnn,
  output logic [9:0] code,
  output logic       valid,
  output logic [5:0] trim_out
);

  localparam int WAIT_CYCLES = 24;
  localparam int TRACK_FROM = 12;
  localparam int SHORT_CYCLES = 3;
  localparam int VOTES = 8;
  localparam int CONVERSION_CYCLES = 13;

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    SHORT,
    SEARCH,
    CONVERT
  } mode_t;

  logic [1:0] enable_sync;
  logic       run;
  mode_t      mode, next_mode;
  logic [4:0] count, next_count;
  logic       skip;
  logic [5:0] trial;
  logic       last_trial;
  logic [3:0] votes;
  logic [5:0] resolved;
  logic       last_decision;
  logic       cal_hold_n;

  // Synchronise the rising edge of enable only
  always_ff @(posedge clk_seq or negedge enable) begin
    if (!enable) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  assign run = enable_sync[1];

  // Store cal_hold inverted so that the all-zero start of a two-state simulator is the power-down state
  assign cal_hold = ~cal_hold_n;

  assign last_trial = trial[0];

  // Next cycle
  always_comb begin
    next_mode = mode;
    next_count = count + 5'd1;
    case (mode)
      IDLE: begin
        next_mode = WAIT;
        next_count = 5'd0;
      end
      WAIT:
        if (count == 5'(WAIT_CYCLES - 1)) begin
          next_mode = SHORT;
          next_count = 5'd0;
        end
      SHORT:
        if (count == 5'(SHORT_CYCLES - 1)) begin
          if (skip) next_mode = CONVERT;
          else next_mode = SEARCH;
          next_count = 5'd0;
        end
      SEARCH:
        if (count == 5'(VOTES)) begin
          next_count = 5'd0;
          if (last_trial) next_mode = CONVERT;
        end
      CONVERT:
        if (count == 5'(CONVERSION_CYCLES - 1)) next_count = 5'd0;
      default: begin
        next_mode = IDLE;
        next_count = 5'd0;
      end
    endcase
  end

  // Resolve the bit under trial by majority
  assign resolved = (votes >= 4'd5) ? trim : (trim & ~trial);

  // Decode the redundant decisions
  function automatic logic [9:0] decode(input logic [9:0] bits, input logic last);
    logic [9:0]  sum;
    logic [10:0] doubled;
    sum = (bits[0] ? 10'd228 : 10'd0) + (bits[1] ? 10'd130 : 10'd0)
        + (bits[2] ? 10'd74 : 10'd0) + (bits[3] ? 10'd42 : 10'd0)
        + (bits[4] ? 10'd24 : 10'd0) + (bits[5] ? 10'd14 : 10'd0)
        + (bits[6] ? 10'd8 : 10'd0) + (bits[7] ? 10'd4 : 10'd0)
        + (bits[8] ? 10'd2 : 10'd0) + (bits[9] ? 10'd1 : 10'd0);
    doubled = {sum, last};
    if (doubled < 11'd16) return 10'd0;
    if (doubled > 11'd1039) return 10'd1023;
    return 10'(doubled - 11'd16);
  endfunction

  // Rising-edge state and clk-low levels
  always_ff @(posedge clk_seq or negedge run) begin
    if (!run) begin
      mode <= IDLE;
      count <= 5'd0;
      skip <= 1'b0;
      trial <= 6'd0;
      trim <= 6'd0;
      trim_out <= 6'd0;
      samp_a <= 1'b0;
      cal_hold_n <= 1'b0;
      vcm_en <= 1'b0;
      vcm_fast <= 1'b0;
      half <= 1'b0;
      code <= 10'd0;
      valid <= 1'b0;
    end else begin
      mode <= next_mode;
      count <= next_count;
      // Track through the second half of the wait too, while the fast divider still holds vcm,
      // because the top plates float up with vcm in the wait and their first step down to the
      // input's common mode pulled vcm 0.19 V low, which the keeper alone restored only slowly
      samp_a <= ((next_mode == SHORT || next_mode == CONVERT) && next_count == 5'd0)
              || (next_mode == WAIT && next_count >= 5'(TRACK_FROM));
      cal_hold_n <= (next_mode == SHORT && next_count != 5'(SHORT_CYCLES - 1))
                  || next_mode == CONVERT
                  || (next_mode == WAIT && next_count >= 5'(TRACK_FROM));
      vcm_en <= 1'b1;
      vcm_fast <= next_mode == WAIT;
      half <= next_mode == SEARCH;
      valid <= 1'b0;

      // Sample the host's choice during the wait
      if (mode == WAIT) skip <= cal_skip;

      // Start the search or try the next bit
      if (next_mode == SEARCH && next_count == 5'd0) begin
        if (mode == SHORT) begin
          trial <= 6'b100000;
          trim <= 6'b100000;
        end else begin
          trial <= trial >> 1;
          trim <= resolved | (trial >> 1);
        end
      end

      // Keep the searched or preset code
      if (next_mode == CONVERT && mode == SEARCH) begin
        trial <= 6'd0;
        trim <= resolved;
        trim_out <= resolved;
      end
      if (next_mode == CONVERT && mode == SHORT) begin
        trim <= trim_in;
        trim_out <= trim_in;
      end

      // Publish the code of the last sample
      if (mode == CONVERT && next_count == 5'd0) begin
        code <= decode(dnp, last_decision);
        valid <= 1'b1;
      end
    end
  end

  // Falling-edge decisions and clk-high levels
  always_ff @(negedge clk_seq or negedge run) begin
    if (!run) begin
      samp_b <= 1'b0;
      cal_a <= 1'b0;
      cmp_en <= 1'b0;
      votes <= 4'd0;
      sw <= 10'd0;
      dnp <= 10'd0;
      dnn <= 10'd0;
      last_decision <= 1'b0;
    end else begin
      samp_b <= ((next_mode == SHORT || next_mode == CONVERT) && next_count == 5'd1)
              || (next_mode == WAIT && next_count > 5'(TRACK_FROM))
              || (next_mode == SHORT && next_count == 5'd0);
      cal_a <= next_mode == CONVERT && next_count == 5'd0;
      cmp_en <= (next_mode == SEARCH && next_count != 5'd0)
              || (next_mode == CONVERT && next_count >= 5'd2);

      // Count the votes for the bit under trial
      if (mode == SEARCH) begin
        if (count == 5'd0) votes <= 4'd0;
        else votes <= votes + {3'd0, cmp};
      end

      // Switch weight k right after decision k
      for (int k = 0; k < 10; k++) begin
        if (mode == CONVERT && count == 5'(k + 2)) begin
          sw[k] <= 1'b1;
          dnp[k] <= cmp;
          dnn[k] <= ~cmp;
        end
      end

      // Return the bottom plates to vcm after the last decision
      if (mode == CONVERT && count == 5'(CONVERSION_CYCLES - 1)) begin
        last_decision <= cmp;
        sw <= 10'd0;
      end
    end
  end

endmodule
