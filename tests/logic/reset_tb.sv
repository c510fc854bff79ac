// Icarus reset test of the calibration logic, inputs held at the level given by +level=0, 1 or x
`timescale 1ns / 1ps

module calibration_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       above;
  logic       force_en;
  logic       force_mode;
  logic [1:0] force_freq;
  logic       mode;
  logic [1:0] freq;
  logic       done;
  logic       sense_enable;
  logic       logic_clock_enable;

  calibration dut (.*);

  string level;
  logic  held;

  function automatic logic [5:0] outputs();
    return {mode, freq, done, sense_enable, logic_clock_enable};
  endfunction

  function automatic logic [4:0] data_inputs();
    return {above, force_en, force_mode, force_freq};
  endfunction

  task automatic drive(input logic [4:0] value);
    {above, force_en, force_mode, force_freq} = value;
  endtask

  // Icarus takes an X condition of an if as false, so an output behind the force mux can read
  // known while force_en is X. Each input held at X is driven to 0 and to 1 in turn, with the clock
  // still and rst_n low, and a bit that follows it counts as unknown too.
  task automatic report(input string point);
    logic [5:0] seen, low, high, follows;
    logic [4:0] held_inputs;
    int unknown, literal;
    seen = outputs();
    held_inputs = data_inputs();
    follows = '0;
    for (int input_index = 0; input_index < 5; input_index++) begin
      if ($isunknown(held_inputs[input_index])) begin
        drive(held_inputs & ~(5'b1 << input_index));
        #1 low = outputs();
        drive(held_inputs | (5'b1 << input_index));
        #1 high = outputs();
        drive(held_inputs);
        #1;
        for (int bit_index = 0; bit_index < 6; bit_index++)
          if (low[bit_index] !== high[bit_index]) follows[bit_index] = 1'b1;
      end
    end
    unknown = 0;
    literal = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if ($isunknown(seen[bit_index])) literal++;
      if ($isunknown(seen[bit_index]) || follows[bit_index]) unknown++;
    end
    $display("reset level %s point %s inputs %b unknown %0d literal %0d follows %b outputs %b", level, point,
             {rst_n, data_inputs()}, unknown, literal, follows, seen);
  endtask

  initial begin
    if (!$value$plusargs("level=%s", level)) begin
      $display("reset test needs +level=0, 1 or x");
      $finish(1);
    end
    // Icarus 13 miscompiles a case statement on a string, so the level is matched with if
    if (level == "0") held = 1'b0;
    else if (level == "1") held = 1'b1;
    else if (level == "x") held = 1'bx;
    else begin
      $display("reset test cannot use level %s", level);
      $finish(1);
    end

    clk = held;
    drive({5{held}});

    // rst_n goes from unknown to 0 after time 0, so that the negedge is not lost in the time-0 race
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #10 report("reset_applied");

    repeat (3) begin
      #240 clk = 1'b0;
      #250 clk = 1'b1;
    end
    #10 report("clock_edges");
    $finish;
  end

endmodule
