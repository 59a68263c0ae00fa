# Design failures

Each failure met while building Jujcap: symptom, cause, fix. Newest last.

## Bench word source stuck at zero after the first period
- Symptom: the D-pin word source of the whole-DAC benches (benches/include/dpins.spice) gave the right bits
  around the first clock edge and zero on every pin after 2.5 ns.
- Cause: ngspice names are case-blind. The period parameter was called `T` and the functions' time argument
  `t`, so inside each `.func` the period became the time itself.
- Fix: the period is `tck` and the functions' argument `x`; a comment in the file says why. (ngspice's
  `.func` also refused the ternary and logic operators here: validity is a product of unit steps `u()`.)

## d_cosim took the clock from the wrong pin
- Symptom: the RTL deskew register in d_cosim changed its outputs at the wrong times: bit 7 followed an
  input step after one clock edge instead of four and a half periods.
- Cause: d_cosim maps a Verilog vector's bits MSB first: the first node listed is the highest bit. The
  wrapper took `in[0]` as the clock, which was the last node listed (D7).
- Fix: nodes are listed MSB first, `[DIN7 .. DIN0 CLK]` for `in = {din[7:0], clk}`; found with a
  pass-through module that rotates the vector, noted in spice/deskew_rtl.spice.

## Gate-level bench of the deskew register would not compile
- Symptom: Icarus stopped on the kit's sg13g2_stdcell Verilog models ("ifnone with an edge-sensitive path
  is not supported"); with the specify blocks stripped every check failed, since the flip-flops read
  `delayed_*` nets that only the specify blocks drive.
- Cause: the cell models need timing-check support that Icarus lacks.
- Fix: the gate netlist is flattened by Yosys into the cells' Liberty functions (flow/glsim.tcl) and run
  on the same bench as the RTL (tb/run_rtl.sh): 0 failures of 31,955 checks on both.
