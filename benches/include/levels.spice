* Jujcap levels above the leaf cells, for the whole-DAC benches
.include spice/array.spice
.include spice/timing.spice
.include spice/analog.spice
.include spice/core.spice
.include spice/jujcap_dac.spice
