`timescale 1ns/1ps

// Self-checking bench of dac_registers against a reference model, with the reset test
module dac_registers_tb;

  localparam int PERIOD = 20;
  localparam int RANDOM_CYCLES = 2000;
  localparam logic [3:0] TRIM_NOMINAL = 4'd7;
  localparam logic [5:0] OFFSET_MIDDLE = 6'd32;

  logic       clk;
  logic       rst_n;
  logic [9:0] code_in;
  logic       code_load;
  logic [3:0] trim_in;
  logic [2:0] trim_select;
  logic       trim_load;
  logic [5:0] offset_in;
  logic       offset_load;
  logic [9:0] code;
  logic [3:0] trim1, trim2, trim3, trim4, trim5, trim6, trim7;
  logic [5:0] offset;

  dac_registers dut (.*);

  wire [27:0] trims = {trim7, trim6, trim5, trim4, trim3, trim2, trim1};

  logic [9:0] model_code;
  logic [3:0] model_trim[1:7];
  logic [5:0] model_offset;

  int checks = 0;
  int failures = 0;
  int reset_failures = 0;
  int unknown_outputs = 0;
  int seed = 1021;

  // Reference model
  task automatic model_reset();
    model_code = '0;
    for (int leg = 1; leg <= 7; leg++) model_trim[leg] = TRIM_NOMINAL;
    model_offset = OFFSET_MIDDLE;
  endtask

  task automatic model_edge();
    if (rst_n === 1'b0) begin
      model_reset();
    end else begin
      if (code_load) model_code = code_in;
      if (trim_load && trim_select != 3'd0) model_trim[trim_select] = trim_in;
      if (offset_load) model_offset = offset_in;
    end
  endtask

  // Comparison
  function automatic int compare(string step);
    int wrong = 0;
    checks++;
    if (code !== model_code) begin
      wrong++;
      $display("mismatch in %s at %0d ns: code = %b, model %b", step, $time, code, model_code);
    end
    for (int leg = 1; leg <= 7; leg++)
      if (trims[4*(leg-1) +: 4] !== model_trim[leg]) begin
        wrong++;
        $display("mismatch in %s at %0d ns: trim%0d = %b, model %b", step, $time, leg,
                 trims[4*(leg-1) +: 4], model_trim[leg]);
      end
    if (offset !== model_offset) begin
      wrong++;
      $display("mismatch in %s at %0d ns: offset = %b, model %b", step, $time, offset, model_offset);
    end
    failures += wrong;
    return wrong;
  endfunction

  function automatic int unknown_bits();
    logic [43:0] outputs = {code, trims, offset};
    int count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count++;
    return count;
  endfunction

  task automatic check_reset(string step);
    int unknown = unknown_bits();
    if (unknown > 0) $display("unknown after %s at %0d ns: %0d output bits", step, $time, unknown);
    unknown_outputs += unknown;
    reset_failures += compare(step);
  endtask

  // Clocking
  // Each tick starts at a falling edge with the inputs already set. reset_high asserts rst_n
  // while the clock is high, which no later edge may undo.
  task automatic tick(string step, bit reset_high = 1'b0);
    #(PERIOD/2) clk = 1'b1;
    model_edge();
    #1 void'(compare(step));
    if (reset_high) begin
      #4 rst_n = 1'b0;
      #1 model_reset();
      check_reset({step, ", reset with clock high"});
      #(PERIOD/2 - 6) clk = 1'b0;
    end else begin
      #(PERIOD/2 - 1) clk = 1'b0;
    end
  endtask

  task automatic reset_low(string step);
    #(PERIOD/4) rst_n = 1'b0;
    #1 model_reset();
    check_reset({step, ", reset with clock low"});
  endtask

  task automatic release_reset(string step);
    #(PERIOD/4) rst_n = 1'b1;
    #1 void'(compare({step, ", reset release"}));
  endtask

  // Stimulus
  // Steps that leave the offset alone still drive offset_in away from the middle code with
  // offset_load low, so every one of them also checks that the offset register holds.
  task automatic drive(logic [9:0] next_code, logic load_code, logic [3:0] next_trim,
                       logic [2:0] leg, logic load_trim,
                       logic [5:0] next_offset = 6'd21, logic load_offset = 1'b0);
    code_in = next_code;
    code_load = load_code;
    trim_in = next_trim;
    trim_select = leg;
    trim_load = load_trim;
    offset_in = next_offset;
    offset_load = load_offset;
  endtask

  task automatic drive_random();
    drive($random(seed), $random(seed), $random(seed), $random(seed), $random(seed), $random(seed),
          $random(seed));
  endtask

  task automatic fill_all(string step);
    drive(10'h2a5, 1'b1, 4'd0, 3'd0, 1'b0);
    tick(step);
    for (int leg = 1; leg <= 7; leg++) begin
      drive(10'h000, 1'b0, 4'(leg + 8), 3'(leg), 1'b1);
      tick(step);
    end
    drive(10'h000, 1'b0, 4'd0, 3'd0, 1'b0, 6'd45, 1'b1);
    tick(step);
  endtask

  initial begin
    // Power-up, every input and register unknown
    #(PERIOD);
    rst_n = 1'b0;
    #1 model_reset();
    check_reset("power-up reset");

    // Reset holds through clock edges with unknown and with active loads
    #(PERIOD/2) clk = 1'b0;
    tick("reset held, inputs unknown");
    tick("reset held, inputs unknown");
    drive(10'd1023, 1'b1, 4'd15, 3'd4, 1'b1, 6'd63, 1'b1);
    tick("reset held, loads high");
    drive(10'd512, 1'b1, 4'd0, 3'd1, 1'b1, 6'd0, 1'b1);
    tick("reset held, loads high");

    drive(10'd1023, 1'b0, 4'd15, 3'd4, 1'b0);
    release_reset("power-up");
    tick("after reset release, loads low");
    tick("after reset release, loads low");

    // Code
    drive(10'd1023, 1'b1, 4'd0, 3'd0, 1'b0);
    tick("code 1023");
    drive(10'd0, 1'b1, 4'd0, 3'd0, 1'b0);
    tick("code 0");
    drive(10'd512, 1'b1, 4'd0, 3'd0, 1'b0);
    tick("code 512");
    drive(10'd1, 1'b1, 4'd0, 3'd0, 1'b0);
    tick("code 1");
    drive(10'd1022, 1'b0, 4'd0, 3'd0, 1'b0);
    tick("code load low");
    drive(10'h155, 1'b1, 4'd0, 3'd0, 1'b0);
    tick("code alternate bits");
    drive(10'h2aa, 1'b1, 4'd0, 3'd0, 1'b0);
    tick("code alternate bits");

    // Each leg, both ends of its range
    for (int leg = 1; leg <= 7; leg++) begin
      drive(10'd0, 1'b0, 4'd15, 3'(leg), 1'b1);
      tick("trim leg to 15");
      drive(10'd0, 1'b0, 4'd0, 3'(leg), 1'b1);
      tick("trim leg to 0");
      drive(10'd0, 1'b0, 4'(leg), 3'(leg), 1'b1);
      tick("trim leg to its number");
    end

    // Offset, both ends of its range and single bits
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'd63, 1'b1);
    tick("offset 63");
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'd0, 1'b1);
    tick("offset 0");
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'(1 << bit_index), 1'b1);
      tick("offset single bit");
    end
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'h15, 1'b1);
    tick("offset alternate bits");
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'h2a, 1'b1);
    tick("offset alternate bits");
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'd40, 1'b1);
    tick("offset 40");
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'd23, 1'b0);
    tick("offset load low");

    // Each load alone, the offset's input away from its register
    drive(10'd345, 1'b1, 4'd0, 3'd0, 1'b0, 6'd9, 1'b0);
    tick("code load, offset load low");
    drive(10'd0, 1'b0, 4'd2, 3'd6, 1'b1, 6'd9, 1'b0);
    tick("trim load, offset load low");
    drive(10'd678, 1'b0, 4'd13, 3'd6, 1'b0, 6'd9, 1'b1);
    tick("offset load, code and trim loads low");
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0, 6'd32, 1'b1);
    tick("offset back to 32");

    // Writes that must change nothing
    drive(10'd3, 1'b0, 4'd9, 3'd0, 1'b1);
    tick("trim select 0");
    for (int leg = 1; leg <= 7; leg++) begin
      drive(10'd3, 1'b0, 4'd12, 3'(leg), 1'b0);
      tick("trim load low");
    end

    // Both enables on one edge
    drive(10'd700, 1'b1, 4'd8, 3'd3, 1'b1);
    tick("code and trim together");
    drive(10'd0, 1'b1, 4'd7, 3'd0, 1'b1);
    tick("code and trim select 0 together");
    drive(10'd300, 1'b1, 4'd11, 3'd7, 1'b1, 6'd50, 1'b1);
    tick("code, trim and offset together");
    drive(10'd301, 1'b0, 4'd0, 3'd0, 1'b1, 6'd17, 1'b1);
    tick("trim select 0 and offset together");

    // Reset in mid-operation, at either clock phase
    fill_all("fill before reset");
    reset_low("mid-operation");
    drive(10'd1023, 1'b1, 4'd15, 3'd5, 1'b1, 6'd63, 1'b1);
    tick("reset held, loads high");
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0);
    release_reset("mid-operation");
    tick("after reset release, loads low");

    fill_all("fill before reset");
    drive(10'd1023, 1'b1, 4'd15, 3'd2, 1'b1, 6'd1, 1'b1);
    tick("load before reset", 1'b1);
    tick("reset held, loads high");
    drive(10'd0, 1'b0, 4'd0, 3'd0, 1'b0);
    release_reset("mid-operation");
    tick("after reset release, loads low");

    // Seeded random loads with occasional resets
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      drive_random();
      case ($unsigned($random(seed)) % 100)
        0: begin
          reset_low("random");
          tick("random, reset held");
          release_reset("random");
        end
        1: begin
          tick("random", 1'b1);
          drive_random();
          release_reset("random");
        end
        default: tick("random");
      endcase
    end

    $display("checks = %0d", checks);
    $display("reset_failures = %0d", reset_failures);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bench finished");
    $finish;
  end

  initial begin
    #(PERIOD * (RANDOM_CYCLES + 1000));
    $fatal(1, "the bench ran past its last cycle");
  end

endmodule
