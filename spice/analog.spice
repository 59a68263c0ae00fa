* jj_analog: bias, reference buffers and driver
.subckt jj_analog VREFT VREFB IBIAS INP INN OUTP OUTN VRT VRB VDD VSS

* bias, 50 uA driver and 20 uA buffers
Xbias IBIAS IBD IBT IBB VDD VSS bias

* reference buffers, 60 pF decap inside
Xrt VREFT VRT IBT VDD VSS refbuf
Xrb VREFB VRB IBB VDD VSS refbuf

* driver, OUTP - OUTN = +G (INP - INN)
Xdrv INP INN OUTP OUTN IBD VDD VSS driver
.ends jj_analog
