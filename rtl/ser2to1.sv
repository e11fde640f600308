`timescale 1ns / 1ps

module ser2to1 (
  input  logic        clk_div,
  input  logic        rst,
  input  logic        word_phase,
  input  logic [31:0] word,
  output logic [15:0] d
);

  logic [15:0] upper;

  // word_phase is the word clock just before this edge. The word is taken on
  // the edge where it is low, two clk_div periods after the word changed and
  // just ahead of the next change. The word clock reaches its registers after
  // the divider and its own tree, well behind clk_div, and that delay is the
  // hold margin here while setup has two periods.
  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      d <= '0;
      upper <= '0;
    end else if (!word_phase) begin
      d <= word[15:0];
      upper <= word[31:16];
    end else begin
      d <= upper;
    end
  end

endmodule
