* jujcap_dac_rtl: the Jujcap DAC with its deskew register as RTL in d_cosim (spice/deskew_rtl.spice), for
* the benches other than sfdr; the analog core is the same transistor netlist as in jujcap_dac. The deck
* defines the d_cosim model deskew_vlog (see spice/deskew_rtl.spice). Same pins as jujcap_dac.
.subckt jujcap_dac_rtl CLK D0 D1 D2 D3 D4 D5 D6 D7 VREFT VREFB IBIAS OUTP OUTN VDD VSS
Xdeskew CKD D0 D1 D2 D3 D4 D5 D6 D7 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 VDD VSS jujcap_deskew_rtl
Xcore CLK DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 CKD VREFT VREFB IBIAS OUTP OUTN VDD VSS jj_core
* wire estimate: CKD to the deskew register
CwCKD CKD VSS 30f
.ends jujcap_dac_rtl
