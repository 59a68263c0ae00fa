* jj_analog: bias, reference buffers and driver
.subckt jj_analog VREFT VREFB IBIAS INP INN OUTP OUTN VRT VRB VDD VSS

* bias: IBD 50 uA for the driver, IBT and IBB 20 uA for the buffers
Xbias IBIAS IBD IBT IBB VDD VSS bias

* reference buffers, 60 pF decap each inside; each pin sinks 35 uA (replica and cascode bias)
Xrt VREFT VRT IBT VDD VSS refbuf
Xrb VREFB VRB IBB VDD VSS refbuf

* driver, OUTP - OUTN = +G (INP - INN)
Xdrv INP INN OUTP OUTN IBD VDD VSS driver
.ends jj_analog
