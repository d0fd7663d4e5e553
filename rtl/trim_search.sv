// Offset trim search
`timescale 1ns / 1ps

module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_en,
  input  logic       decision,
  input  logic [6:0] trim_code,
  output logic [6:0] code,
  output logic       sec8,
  output logic       mode,
  output logic       short_out,
  output logic [6:0] trim_result,
  output logic       trim_done
);

  // The search runs 7 steps of 16 clocks, counted 0 to 111, and holds at 112
  localparam logic [6:0] LastCount = 7'd112;

  logic [6:0] count;
  logic [6:0] trial;
  logic [6:0] decided;
  logic       done;

  logic [2:0] step;
  logic [3:0] phase;
  logic [6:0] next_count;

  assign step       = count[6:4];
  assign phase      = count[3:0];
  assign next_count = count + 7'd1;

  // Trial codes, bit 1 (code[6]) first. Bits 1 to 3 set the undecided lower
  // bits to the pattern whose signed sum is nearest -w_k, in % of the ladder:
  //   bit 1: -w2-w3-w4+w5-w6+w7 = -42.90 against -43.4
  //   bit 2: -w3-w4-w5+w6-w7    = -25.08 against -24.5
  //   bit 3: -w4-w5-w6+w7       = -13.36 against -13.9
  // Bits 4 to 7 set the lower bits to 0 (s = -1). Step 7 is the finished search.
  function automatic logic [6:0] trial_code(input logic [2:0] index, input logic [6:0] bits);
    case (index)
      3'd0:    trial_code = 7'b1000101;
      3'd1:    trial_code = {bits[6],   6'b100010};
      3'd2:    trial_code = {bits[6:5], 5'b10001};
      3'd3:    trial_code = {bits[6:4], 4'b1000};
      3'd4:    trial_code = {bits[6:3], 3'b100};
      3'd5:    trial_code = {bits[6:2], 2'b10};
      3'd6:    trial_code = {bits[6:1], 1'b1};
      default: trial_code = bits;
    endcase
  endfunction

  // Step sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode      <= 1'b0;
      count     <= '0;
      short_out <= 1'b0;
      trial     <= '0;
    end else begin
      mode <= trim_en;
      if (!trim_en) begin
        count     <= '0;
        short_out <= 1'b0;
      end else if (!mode) begin
        count     <= '0;
        short_out <= 1'b1;
        trial     <= trial_code(3'd0, decided);
      end else if (count != LastCount) begin
        count     <= next_count;
        short_out <= (next_count[3:0] == 4'd0) && (next_count != LastCount);
        if (next_count[3:0] == 4'd0)
          trial <= trial_code(next_count[6:4], decided);
      end
    end
  end

  // Capture the decision
  // The latch strobes on the rising edge of a step's 16th clock, so its
  // decision is taken on the falling edge that follows, half a clock later.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decided     <= '0;
      trim_result <= '0;
      done        <= 1'b0;
    end else if (!mode) begin
      done <= 1'b0;
    end else if (phase == 4'd15) begin
      decided[3'd6 - step] <= ~decision;
      if (step == 3'd6) begin
        trim_result <= {decided[6:1], ~decision};
        done        <= 1'b1;
      end
    end
  end

  // Drive the outputs
  assign code      = mode ? trial : trim_code;
  assign sec8      = ~mode;
  assign trim_done = done & mode;

endmodule
