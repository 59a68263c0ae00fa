// Deskew register around the clocked model
`timescale 1ns/1ps
module dac_model_tb;
  localparam real T = 4.0;                 // 250 MHz
  localparam int WORDS = 2000;             // fixed seed
  localparam int LATENCY = 6;
  localparam real SPAN = 0.27 - 0.10;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [7:0] din = '0;
  logic [7:0] d;
  real out;
  int failures = 0, checks = 0;
  logic [7:0] word [0:WORDS+LATENCY+2];    // sampled at rising edge n
  int seed = 32'h4a4a_0003;

  jujcap_deskew dut (.clk(clk), .rst_n(rst_n), .din(din), .d(d));
  jujcap_dac_model model (.clk(clk), .d(d), .out(out));

  always #(T/2) clk = ~clk;

  // ideal levels with the model's default parameters
  function automatic real level(input logic [7:0] code);
    return SPAN * (2.0 * code - 255.0) / 256.0;
  endfunction

  // D changes 1 ns after each falling edge, ahead of rising edge n
  initial begin
    for (int n = 0; n <= WORDS + LATENCY + 2; n++) word[n] = 8'($random(seed));
    din = word[0];
    for (int n = 1; n <= WORDS + LATENCY + 2; n++) begin
      @(negedge clk); #1.0; din = word[n];
    end
  end

  // output of word n a quarter period after rising edge n + LATENCY
  initial begin
    real want;
    @(posedge clk);                        // rising edge 0 samples word[0]
    for (int m = 1; m <= WORDS + LATENCY; m++) begin
      @(posedge clk); #(T/4);
      if (m - LATENCY >= 2) begin
        checks++;
        want = level(word[m - LATENCY]);
        if (!(out > want - 1e-9 && out < want + 1e-9)) begin
          failures++;
          if (failures <= 10) $display("miss: word %0d, code %0d: %.6f V, expected %.6f V", m - LATENCY,
                                       word[m - LATENCY], out, want);
        end
      end
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
