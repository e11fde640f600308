`timescale 1ns / 1ps

module prbs_words;
  logic clk = 0, rst = 0, long_pattern;
  logic [31:0] word;

  prbs dut (.clk(clk), .rst(rst), .long_pattern(long_pattern), .word(word));

  initial begin
    long_pattern = $test$plusargs("long");
    #1 rst = 1;
    #1 rst = 0;
    for (int i = 0; i < 8; i++) begin
      #1 $display("%08x", word);
      clk = 1;
      #1 clk = 0;
    end
    $finish;
  end
endmodule
