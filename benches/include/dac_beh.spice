* Jujcap whole DAC for the benches, the deskew register's behavioural view
.include spice/deskew_beh.spice
.include benches/include/levels.spice

* The top level of spice/jujcap_dac.spice with the behavioural register. It has a name of its own,
* because ngspice keeps the first of two subcircuits of one name, even in a false .if branch.
.subckt jujcap_dac_beh CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD VSS
Xdeskew CKD RSTN D0 D1 D2 D3 D4 D5 D6 D7 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 VDD VSS jujcap_deskew_beh
Xcore CLK DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 CKD VREFT VREFB IBIAS OUTP OUTN VDD VSS jj_core
CwCKD CKD VSS 30f
.ends jujcap_dac_beh
