// Reset test of the deskew register
`timescale 1ns/1ps
module deskew_reset_tb;
  localparam real T = 4.0;
  localparam int PERIODS = 400;
  localparam logic [7:0] MID = 8'h80;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [7:0] din = 'x;
  logic [7:0] d;
  int failures = 0, checks = 0;
  int seed = 32'h4a4a_0002;
  realtime fall_time = -1.0;

  jujcap_deskew dut (.clk(clk), .rst_n(rst_n), .din(din), .d(d));

  always #(T/2) clk = ~clk;

  // words, unknown before the first reset
  initial begin
    wait (fall_time >= 0.0);
    repeat (7) @(negedge clk);
    forever begin
      #1.0 din = 8'($random(seed));
      @(negedge clk);
    end
  end

  // RSTN at power-up and at both ends of its window
  task automatic hold_low(input int periods, input real after_edge);
    @(posedge clk); #(after_edge);
    rst_n = 1'b0; fall_time = $realtime;
    repeat (periods) @(posedge clk);
    #(after_edge) rst_n = 1'b1;
  endtask

  initial begin
    hold_low(7, 3.0);
    repeat (120) @(posedge clk);
    hold_low(3, 0.7);
    repeat (120) @(posedge clk);
    hold_low(4, T - 0.7);
    repeat (100) @(posedge clk);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // no unknown bit, 0x80 a period into reset
  initial begin
    wait (fall_time >= 0.0);
    #(T);
    forever begin
      checks++;
      if ($isunknown(d)) begin
        failures++;
        if (failures <= 10) $display("miss: %0t ns: unknown output %b", $realtime, d);
      end else if (!rst_n && $realtime >= fall_time + T && d !== MID) begin
        failures++;
        if (failures <= 10) $display("miss: %0t ns: %h during reset, expected %h", $realtime, d, MID);
      end
      #0.25;
    end
  end
endmodule
