* Jujcap whole DAC for the benches
* The deskew register is included as its gate netlist, because any XSPICE instance (d_cosim) made ngspice
* take about 2.4 times as many Newton iterations over the whole DAC.
.include build/logic/deskew.spice
.include spice/array.spice
.include spice/timing.spice
.include spice/analog.spice
.include spice/core.spice
.include spice/jujcap_dac.spice
