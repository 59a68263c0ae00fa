* Jujcap whole DAC for the benches, the deskew register's behavioural view
.include spice/deskew_beh.spice
.include benches/include/levels.spice
