* Jujcap DAC top level

.subckt jujcap_dac CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD VSS
Xdeskew CKD RSTN D0 D1 D2 D3 D4 D5 D6 D7 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 VDD VSS jujcap_deskew
Xcore CLK DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 CKD VREFT VREFB IBIAS OUTP OUTN VDD VSS jj_core

* CKD wire to the register
CwCKD CKD VSS 30f
.ends jujcap_dac
