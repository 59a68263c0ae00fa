* jj_analog: bias, the two reference buffers and the output driver of Jujcap (analog group).
*   VREFT, VREFB  reference pins: the array levels themselves (0.27 V, 0.10 V); each sinks its
*                 buffer's replica current (20 uA)
*   IBIAS         50 uA into the pin (NMOS diode in bias)
*   INP, INN      array outputs = driver inputs (about 80 fF each, the array's Cout)
*   OUTP, OUTN    DAC outputs, CM 0.30 V; OUTP - OUTN = +G (INP - INN), G about 0.88
*   VRT, VRB      buffered references to the array (60 pF decap each, inside refbuf)
* Inner nets: IBD (driver reference, 50 uA), IBT/IBB (buffer references, 20 uA each).
* Current at tt, 1.2 V: driver 2.5 mA, buffers 2 x 0.62 mA, bias 0.14 mA (pin and references).
.subckt jj_analog VREFT VREFB IBIAS INP INN OUTP OUTN VRT VRB VDD VSS
Xbias IBIAS IBD IBT IBB VDD VSS bias
Xrt VREFT VRT IBT VDD VSS refbuf
Xrb VREFB VRB IBB VDD VSS refbuf
Xdrv INP INN OUTP OUTN IBD VDD VSS driver
.ends jj_analog
