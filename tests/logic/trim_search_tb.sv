// Trim search testbench
`timescale 1ns / 1ps

module trim_search_tb;

  localparam real Period = 50.0;
  localparam int  StepClocks = 16;

  localparam real W7 = 1.41;
  localparam real W8 = 0.80;
  localparam real Tolerance = 1e-6;

  // Ladder weights in % of the ladder current, w1 to w7
  function automatic real weight(input int index);
    case (index)
      0: return 43.4;
      1: return 24.5;
      2: return 13.9;
      3: return 7.84;
      4: return 4.43;
      5: return 2.50;
      default: return W7;
    endcase
  endfunction

  // Wrong decisions that the search must survive, in units of w7
  function automatic real recover_margin(input int index);
    return index == 0 ? 8.0 : 2.0;
  endfunction

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_en = 1'b0;
  logic       decision = 1'b0;
  logic [6:0] trim_code = 7'd0;
  logic [6:0] code;
  logic       sec8;
  logic       mode;
  logic       short_out;
  logic [6:0] trim_result;
  logic       trim_done;

  trim_search dut (.*);

  // Falling edges fall on multiples of the period
  always #(Period / 2) clk = ~clk;

  // Trim path from the real-number model: OTA1 open loop with the ladder,
  // read by the latch on the strobe edge. Offsets are given in units of w7.
  real offset_w7;
  real offset_v;
  real residual_v;
  real ota_v;
  logic latch_strobe = 1'b0;
  logic latch_decision;
  int  force_bit;
  real force_margin_w7;
  bit  searching;
  int  edge_count;

  int  forced_count[3][2];
  real forced_reach_w7[3][2];

  abetrim_trim_path path (
    .strobe(latch_strobe), .code(code), .sec8(sec8), .offset(offset_v),
    .residual(residual_v), .vout(ota_v), .decision(latch_decision)
  );

  function automatic real volts_per_w7();
    return path.reach * W7 / 100.0;
  endfunction

  function automatic real ladder_trim(input logic [6:0] bits, input logic section8);
    real sum;
    sum = section8 ? W8 : -W8;
    for (int k = 0; k < 7; k++)
      sum += bits[6 - k] ? weight(k) : -weight(k);
    return sum;
  endfunction

  function automatic real ota_output_w7();
    return residual_v / volts_per_w7();
  endfunction

  always @(posedge clk) begin
    if (searching) begin
      edge_count++;
      if (edge_count % StepClocks == 0 && edge_count <= 7 * StepClocks)
        strobe(edge_count / StepClocks);
    end
  end

  task automatic strobe(input int bit_number);
    real out;
    bit  positive;
    int  sign;
    latch_strobe = 1'b1;
    #1 latch_strobe = 1'b0;
    out = ota_v / (path.gain1 * volts_per_w7());
    positive = latch_decision;

    // Flip a decision that lies inside the margin of the bit under test
    if (bit_number == force_bit && (out <= force_margin_w7 && out >= -force_margin_w7)) begin
      positive = !positive;
      sign = positive ? 1 : 0;
      forced_count[bit_number - 1][sign]++;
      if ((out < 0.0 ? -out : out) > forced_reach_w7[bit_number - 1][sign])
        forced_reach_w7[bit_number - 1][sign] = out < 0.0 ? -out : out;
    end
    #1 decision = positive;
  endtask

  // Reference pattern for bits 1 to 3
  function automatic int nearest_pattern(input int bit_index);
    int  lower_bits;
    int  best;
    real best_distance;
    real sum;
    lower_bits = 6 - bit_index;
    best = 0;
    best_distance = 1e9;
    for (int pattern = 0; pattern < (1 << lower_bits); pattern++) begin
      sum = 0.0;
      for (int j = 0; j < lower_bits; j++)
        sum += pattern[lower_bits - 1 - j] ? weight(bit_index + 1 + j) : -weight(bit_index + 1 + j);
      if ((sum + weight(bit_index)) * (sum + weight(bit_index)) < best_distance) begin
        best_distance = (sum + weight(bit_index)) * (sum + weight(bit_index));
        best = pattern;
      end
    end
    return best;
  endfunction

  int expected_pattern[3];
  int failures;
  int cases;

  // Range ends, where the residual after the section 8 flip just reaches its bounds
  real residual_low_w7;
  real residual_high_w7;
  real range_low_w7;
  real range_high_w7;

  initial begin
    residual_low_w7  = (2.0 * W8 - 2.0 * W7) / W7;
    residual_high_w7 = 2.0 * W8 / W7;
    range_low_w7  = residual_low_w7 - ladder_trim(7'h7f, 1'b1) / W7;
    range_high_w7 = residual_high_w7 - ladder_trim(7'h00, 1'b1) / W7;
    for (int k = 0; k < 3; k++)
      expected_pattern[k] = nearest_pattern(k);
  end

  // One search, read at the 113th rising edge, then the code applied on the pins
  task automatic run_case(input real offset, input int forced_bit, input real margin, input string label);
    bit         failed;
    string      why;
    logic [6:0] decided;
    logic [6:0] result;
    logic [6:0] expected_trial;
    real        residual;
    int         in_range;

    offset_w7 = offset;
    offset_v = offset * volts_per_w7();
    force_bit = forced_bit;
    force_margin_w7 = margin;
    failed = 0;
    why = "";
    decided = '0;
    cases++;

    @(negedge clk);
    trim_en = 1'b1;
    edge_count = 0;
    searching = 1;

    for (int clock = 1; clock <= 7 * StepClocks; clock++) begin
      @(negedge clk);
      if (!mode || sec8) begin
        failed = 1;
        why = {why, " mode"};
      end
      if (short_out != ((clock - 1) % StepClocks == 0)) begin
        failed = 1;
        why = {why, $sformatf(" short@%0d", clock)};
      end

      // Check the trial code during the step's first clock
      if ((clock - 1) % StepClocks == 0) begin
        int index;
        index = (clock - 1) / StepClocks;
        expected_trial = decided | (7'b1000000 >> index);
        if (index < 3)
          expected_trial = expected_trial | 7'(expected_pattern[index]);
        if (code !== expected_trial) begin
          failed = 1;
          why = {why, $sformatf(" trial%0d=%b", index + 1, code)};
        end
      end

      // Track the decision that the logic should have taken
      if (clock % StepClocks == 0)
        decided[6 - (clock / StepClocks - 1)] = ~decision;
      if (clock == 7 * StepClocks - 1 && trim_done !== 1'b0) begin
        failed = 1;
        why = {why, " early_done"};
      end
    end

    // Read at exactly the 113th rising edge, trim_en still high
    @(posedge clk);
    result = trim_result;
    if (trim_done !== 1'b1) begin
      failed = 1;
      why = {why, " done"};
    end
    if (result !== decided) begin
      failed = 1;
      why = {why, $sformatf(" result=%b/%b", result, decided)};
    end
    searching = 0;

    // Hand over to normal mode with the result on the pins
    @(negedge clk);
    if (code !== result || sec8 !== 1'b0) begin
      failed = 1;
      why = {why, " held_code"};
    end
    trim_en = 1'b0;
    trim_code = result;
    @(negedge clk);
    if (mode !== 1'b0 || sec8 !== 1'b1 || trim_done !== 1'b0 || short_out !== 1'b0 || code !== trim_code) begin
      failed = 1;
      why = {why, " normal"};
    end
    residual = ota_output_w7();

    // Judge the residual, or the saturated code out of range
    in_range = offset >= range_low_w7 - Tolerance && offset <= range_high_w7 + Tolerance;
    if (in_range) begin
      if (residual < residual_low_w7 - Tolerance || residual > residual_high_w7 + Tolerance) begin
        failed = 1;
        why = {why, $sformatf(" residual=%.3f", residual)};
      end
    end else if (result !== (offset < 0.0 ? 7'h7f : 7'h00)) begin
      failed = 1;
      why = {why, " saturation"};
    end

    // Check that the code pins still steer the ladder
    trim_code = ~result;
    #1;
    if (code !== ~result) begin
      failed = 1;
      why = {why, " pins"};
    end
    trim_result_hold(result, failed, why);

    if (failed) begin
      failures++;
      $display("FAIL %s offset %.3f w7 code %b:%s", label, offset, result, why);
    end
    repeat (2) @(negedge clk);
  endtask

  task automatic trim_result_hold(input logic [6:0] result, inout bit failed, inout string why);
    @(negedge clk);
    if (trim_result !== result) begin
      failed = 1;
      why = {why, " result_hold"};
    end
  endtask

  // Run a group of offsets and report it
  task automatic sweep(input real first, input real last, input real pitch, input int forced_bit,
                       input real margin, input string label);
    int before_cases;
    int before_failures;
    before_cases = cases;
    before_failures = failures;
    for (real offset = first; offset <= last + Tolerance; offset += pitch)
      run_case(offset, forced_bit, margin, label);
    $display("%s: %0d cases, %0d failing", label, cases - before_cases, failures - before_failures);
  endtask

  initial begin
    #1;
    $display("range %.3f to %.3f w7, residual bounds %.3f to %.3f w7",
             range_low_w7, range_high_w7, residual_low_w7, residual_high_w7);
    for (int k = 0; k < 3; k++)
      $display("bit %0d trial code %b", k + 1, 7'(expected_pattern[k]) | (7'b1000000 >> k));

    // Pulse reset away from a clock edge
    rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // Sweep the range and its ends
    sweep(range_low_w7, range_high_w7, 0.37, 0, 0.0, "sweep");
    run_case(range_low_w7, 0, 0.0, "low_end");
    run_case(range_high_w7, 0, 0.0, "high_end");
    run_case(range_low_w7 + 0.01, 0, 0.0, "low_end_inside");
    run_case(range_high_w7 - 0.01, 0, 0.0, "high_end_inside");
    run_case(range_low_w7 - 0.01, 0, 0.0, "low_end_outside");
    run_case(range_high_w7 + 0.01, 0, 0.0, "high_end_outside");
    run_case(-120.0, 0, 0.0, "far_low");
    run_case(120.0, 0, 0.0, "far_high");
    run_case(0.0, 0, 0.0, "zero");
    $display("ends: %0d cases so far, %0d failing", cases, failures);

    // Force wrong decisions of both signs at bits 1 to 3
    for (int k = 0; k < 3; k++)
      sweep(range_low_w7, range_high_w7, 0.1, k + 1, recover_margin(k), $sformatf("forced_bit%0d", k + 1));

    // Check that forced decisions cover both signs and each margin
    for (int k = 0; k < 3; k++)
      for (int sign = 0; sign < 2; sign++) begin
        $display("bit %0d wrongly %s: %0d decisions, up to %.2f w7", k + 1,
                 sign == 0 ? "kept" : "cleared", forced_count[k][sign], forced_reach_w7[k][sign]);
        if (forced_count[k][sign] == 0 || forced_reach_w7[k][sign] < 0.9 * recover_margin(k)) begin
          failures++;
          $display("FAIL forced coverage bit %0d sign %0d", k + 1, sign);
        end
      end

    $display("%0d cases run", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
