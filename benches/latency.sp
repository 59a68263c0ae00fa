* Jujcap latency bench: the whole DAC (deskew register as RTL in d_cosim). After 24 words of code 0 (the
* reference buffers settle to the switching load: with 12 words, at ss_hot, the level of code 0 still moved
* by 0.2-0.3 LSB a period where the first pulses fell; with 24 it moves about 0.01 LSB a period there):
*  - each bit alone pulsed high for one word on a base of code 0, twice (the two pulses three words
*    apart, so one falls on path A and one on path B), bits 0 to 7 (48 words); every pulse is a rising and
*    then a falling step of that bit alone;
*  - full-scale steps 0 -> 255 -> 0 in runs of 3, 3, 3, 4, 3, 3, 3, 3 words (25 words): the one run of
*    four moves the steps to the other path, so up and down steps fall on both paths.
* python/post_latency.py reads the codes back from the D pins at each rising CLK edge, takes one output
* point per period (the mean of v(OUTP) - v(OUTN) from an output switch's closing), finds the overall
* latency as the lag of the peak of the cross-correlation of code steps with output steps (review R8),
* then each event's own lag (within one period of it), and prints latency_cycles and spread_cycles,
* the spread over all steps and single-bit pulses on both paths (second review of the plan, case 4).

.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 0                        $ one clock rate (D pins: benches/include/dpins.spice)
.func lw(m) {u(0.5 - (m - 3*floor(m/3))) * pow(2, floor(m/6))}
.func fs(k) {255*(u(k+0.5)*u(2.5-k) + u(k-5.5)*u(8.5-k) + u(k-12.5)*u(15.5-k) + u(k-18.5)*u(21.5-k))}
.func lwd(m) {u(m+0.5)*u(47.5-m)*lw(m) + fs(m-48)}
.func word(n) {lwd(n - 24)}
.model deskew_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/deskew_cosim.vvp"] delay=1e-12

.include benches/include/dac_rtl.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_rtl

.tran 200p {t0 + 106*tck}
.control
save v(outp) v(outn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
run
let vout = v(outp) - v(outn)
wrdata latency_wave.txt vout v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
