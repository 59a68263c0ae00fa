* Jujcap whole DAC for the benches, the deskew register on gate cells
.include build/logic/deskew.spice
.include benches/include/levels.spice
