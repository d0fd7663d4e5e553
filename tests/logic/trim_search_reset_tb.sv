// Trim search reset test
`timescale 1ns / 1ps

module trim_search_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       trim_en;
  logic       decision;
  logic [6:0] trim_code;
  logic [6:0] code;
  logic       sec8;
  logic       mode;
  logic       short_out;
  logic [6:0] trim_result;
  logic       trim_done;

  trim_search dut (.*);

  int unknown_outputs;
  int seed = 7;

  // Count unknown output bits; code is left out where trim_code itself is unknown
  task automatic check(input string label, input bit with_code);
    int unknown;
    unknown = 0;
    if (with_code)
      for (int i = 0; i < 7; i++)
        unknown += $isunknown(code[i]);
    for (int i = 0; i < 7; i++)
      unknown += $isunknown(trim_result[i]);
    unknown += $isunknown(sec8) + $isunknown(mode) + $isunknown(short_out) + $isunknown(trim_done);
    if (unknown != 0)
      $display("FAIL %s: %0d unknown output bits", label, unknown);
    unknown_outputs += unknown;
  endtask

  task automatic random_inputs();
    clk       = 1'($urandom(seed));
    trim_en   = 1'($urandom(seed));
    decision  = 1'($urandom(seed));
    trim_code = 7'($urandom(seed));
  endtask

  initial begin
    // Assert reset with defined inputs at arbitrary values
    random_inputs();
    #1 rst_n = 1'b0;
    #1 check("defined inputs", 1);
    for (int trial = 0; trial < 20; trial++) begin
      #13 random_inputs();
      #1 check($sformatf("defined inputs, set %0d", trial), 1);
    end
    $display("reset with defined inputs checked");

    // Drive X on the control inputs while reset is held
    clk = 1'bx;
    trim_en = 1'bx;
    decision = 1'bx;
    #5 check("X on clk, trim_en, decision", 1);
    repeat (4) begin
      #5 clk = 1'b1;
      #5 clk = 1'bx;
      #5 clk = 1'b0;
      #5 clk = 1'bx;
    end
    #1 check("X on clk, trim_en, decision with clock edges", 1);

    // Drive X on trim_code too; code passes the pins through in reset
    trim_code = 7'bx;
    #5 check("X on every input", 0);
    $display("reset with X inputs checked");

    // Leave reset with defined inputs and run through a short search
    clk = 1'b0;
    trim_en = 1'b0;
    decision = 1'b0;
    trim_code = 7'h2a;
    #5 rst_n = 1'b1;
    for (int edges = 0; edges < 40; edges++) begin
      #25 clk = ~clk;
      if (edges == 3)
        trim_en = 1'b1;
      decision = 1'($urandom(seed));
      #1 check($sformatf("after reset, edge %0d", edges), 1);
    end
    $display("release from reset checked");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
