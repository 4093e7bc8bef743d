`timescale 1ns/1ps

// Holds the DAC's 10-bit code, the seven 4-bit leg trims and the op-amp's 6-bit offset trim for the analog macro's level shifters.
// The code register takes code_in on a rising clk edge while code_load is high, so all ten bits move on one edge, and the offset register takes offset_in in the same way under its own offset_load.
// While trim_load is high the leg named by trim_select (1 to 7) takes trim_in, and a select of 0 writes no leg.
// rst_n low clears the code, sets every trim to its nominal code 7 and the offset to its middle code 32 at once, without a clock.
module dac_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code_in,
    input  logic       code_load,
    input  logic [3:0] trim_in,
    input  logic [2:0] trim_select,
    input  logic       trim_load,
    input  logic [5:0] offset_in,
    input  logic       offset_load,
    output logic [9:0] code,
    output logic [3:0] trim1,
    output logic [3:0] trim2,
    output logic [3:0] trim3,
    output logic [3:0] trim4,
    output logic [3:0] trim5,
    output logic [3:0] trim6,
    output logic [3:0] trim7,
    output logic [5:0] offset
);

  localparam logic [3:0] TRIM_NOMINAL = 4'd7;
  localparam logic [5:0] OFFSET_MIDDLE = 6'd32;

  logic [7:0] leg_write;

  // Code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= '0;
    else if (code_load) code <= code_in;

  // Leg decode, bit 0 unused
  always_comb begin
    leg_write = '0;
    if (trim_load) leg_write[trim_select] = 1'b1;
  end

  // Trims
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim1 <= TRIM_NOMINAL;
    else if (leg_write[1]) trim1 <= trim_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim2 <= TRIM_NOMINAL;
    else if (leg_write[2]) trim2 <= trim_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim3 <= TRIM_NOMINAL;
    else if (leg_write[3]) trim3 <= trim_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim4 <= TRIM_NOMINAL;
    else if (leg_write[4]) trim4 <= trim_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim5 <= TRIM_NOMINAL;
    else if (leg_write[5]) trim5 <= trim_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim6 <= TRIM_NOMINAL;
    else if (leg_write[6]) trim6 <= trim_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim7 <= TRIM_NOMINAL;
    else if (leg_write[7]) trim7 <= trim_in;

  // Offset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) offset <= OFFSET_MIDDLE;
    else if (offset_load) offset <= offset_in;

endmodule
