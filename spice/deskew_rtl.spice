* jujcap_deskew_rtl: the deskew register's RTL (rtl/jujcap_deskew.sv) run by Icarus inside ngspice
* (d_cosim), for the benches that need not carry the logic on transistors (all but sfdr, which has the
* gate netlist). Same ports as the gate netlist's subcircuit. The RTL switches at the clock edge itself;
* the bridges add 1 ps (inputs) and a 50 ps output edge, so d changes about 25 ps after CLK crosses
* vdd/2, earlier than the gates would (about 150-300 ps clock-to-output): the stage latches are open for
* a whole quarter around that change, so either is inside their window.
* d_cosim maps a vector MSB first: the first node listed is the highest bit of the Verilog vector
* (checked with a rotating pass-through module). tb/deskew_cosim.sv takes in = {din[7:0], clk}.
* The compiled model build/rtl/deskew_cosim.vvp is made by make. The deck itself defines the model
* deskew_vlog, since signoff writes the project's root for $ROOT only in the deck's own text:
*   .model deskew_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/deskew_cosim.vvp"] delay=0.3n
.subckt jujcap_deskew_rtl CLK DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS
.model deskew_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model deskew_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Ain [DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 CLK] [i7 i6 i5 i4 i3 i2 i1 i0 ic] deskew_in
Acos [i7 i6 i5 i4 i3 i2 i1 i0 ic] [q7 q6 q5 q4 q3 q2 q1 q0] deskew_vlog
Aout [q7 q6 q5 q4 q3 q2 q1 q0] [D7 D6 D5 D4 D3 D2 D1 D0] deskew_out
.ends jujcap_deskew_rtl
