* The whole DAC for the benches that run the deskew register's RTL in d_cosim (all but sfdr): the core's
* levels, the RTL deskew and the top. The deck itself must define the d_cosim model (signoff writes the
* project's root for $ROOT only in the deck's own text):
*   .model deskew_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/deskew_cosim.vvp"] delay=0.3n
.include spice/array.spice
.include spice/timing.spice
.include spice/analog.spice
.include spice/core.spice
.include spice/deskew_rtl.spice
.include spice/jujcap_dac_rtl.spice
