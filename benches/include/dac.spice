* Jujcap whole DAC for the benches, the deskew register on gate cells
* The register is its gate netlist, not an XSPICE instance (d_cosim), which made ngspice take about 2.4
* times as many Newton iterations over the whole DAC.
.include build/logic/deskew.spice
.include benches/include/levels.spice
