// One-vector wrapper of the deskew register for ngspice's d_cosim (Icarus): d_cosim takes one input
// and one output vector most reliably. in = {din[7:0], clk}, out = d[7:0].
`timescale 1ps/1ps
module deskew_cosim (
  input  logic [8:0] in,
  output logic [7:0] out
);
  jujcap_deskew dut (.clk(in[0]), .din(in[8:1]), .d(out));
endmodule
