// Word bench of the deskew register
`timescale 1ns/1ps
module deskew_tb;
  localparam real T = 4.0;                 // 250 MHz
  localparam int WORDS = 2000;             // fixed seed
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [7:0] din = '0;
  logic [7:0] d;
  int failures = 0, checks = 0;
  logic [7:0] word [0:WORDS+16];           // sampled at rising edge n
  int seed = 32'h4a4a_0001;

  jujcap_deskew dut (.clk(clk), .rst_n(rst_n), .din(din), .d(d));

  always #(T/2) clk = ~clk;

  function automatic int halves(int k);
    return (k == 7) ? 9 : k + 1;
  endfunction

  initial begin
    for (int n = 0; n <= WORDS + 16; n++) word[n] = 8'($random(seed));
    // D changes 1 ns after each falling edge
    for (int n = 0; n <= WORDS + 16; n++) begin
      @(negedge clk); #1.0; din = word[n];
    end
  end

  // half periods from rising edge 0
  int e = -1;
  int n;
  initial begin
    @(negedge clk); @(posedge clk);        // rising edge 0 samples word[0]
    e = 0;
    forever begin
      #(T/4);                              // registers settled
      for (int k = 0; k < 8; k++) begin
        // word n with 2n + halves(k) <= e < 2n + halves(k) + 2
        n = (e - halves(k)) >>> 1;
        if (e - halves(k) >= 2 && n <= WORDS) begin
          checks++;
          if (d[k] !== word[n][k]) begin
            failures++;
            if (failures <= 10) $display("miss: half period %0d, bit %0d: %b, expected word %0d's %b", e, k, d[k], n, word[n][k]);
          end
        end
      end
      if (e >= 2 * WORDS) begin
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
      end
      @(clk); e++;
    end
  end
endmodule
