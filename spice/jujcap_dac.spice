* jujcap_dac: the Jujcap DAC, top level with the deskew register on transistors.
* Pins: CLK (rising edge samples D), D0..D7 (offset binary, D7 the MSB), VREFT/VREFB (array levels),
* IBIAS (50 uA into the pin), OUTP/OUTN (300 mVpp differential full scale), VDD/VSS.
* Needs, included before it: build/logic/deskew.spice (the deskew register's gate netlist, made by make
* from rtl/ with Yosys and python/v2spice.py), the kit's sg13g2_stdcell SPICE, spice/core.spice and the
* levels below it.
.subckt jujcap_dac CLK D0 D1 D2 D3 D4 D5 D6 D7 VREFT VREFB IBIAS OUTP OUTN VDD VSS
Xdeskew CKD D0 D1 D2 D3 D4 D5 D6 D7 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 VDD VSS jujcap_deskew
Xcore CLK DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 CKD VREFT VREFB IBIAS OUTP OUTN VDD VSS jj_core
* wire estimate: CKD to the deskew register
CwCKD CKD VSS 30f
.ends jujcap_dac
