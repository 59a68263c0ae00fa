* Jujcap settle bench: the whole DAC (deskew register as RTL in d_cosim) runs one word sequence twice in one
* transient, first at fclk/2 (the first nslow clock edges 2 tck apart), then at {fclk}. The sequence: 12
* words of 0, then runs of three words 0, 255, 0, 128, 127, 255, then 8 words of 0 (38 words); its steps
* are full scale both ways and the mid-scale step where every bit changes. The array output v(AOUTP) -
* v(AOUTN) is taken where each output switch opens (the end of stage 7's phase). The output recursion
* y[n] = a x[n] + (1-a) y[n-1] does not depend on the rate, so any difference between the two halves, word
* by word, is incomplete settling at {fclk} (review R5). python/post_settle.py prints error_lsb.
* (One transient with both rates: Icarus in d_cosim cannot be started again after a reset, so the two
* rates are not two runs; and the register on transistors cost 27 minutes a corner against about 12.)

.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 38                        $ words at fclk/2; the same 38 words follow at fclk
.param tstop = {t0 + 2*nslow*tck + (nslow + 8)*tck}
.csparam tck = {tck}
.csparam nslow = {nslow}
.func sw(m) {255*u(m-0.5)*u(1.5-m) + 128*u(m-2.5)*u(3.5-m) + 127*u(m-3.5)*u(4.5-m) + 255*u(m-4.5)*u(5.5-m)}
.func sq(j) {sw(floor((j - 12) / 3))}
.func word(n) {sq(n - nslow*u(n - nslow + 0.5))}
.model deskew_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/deskew_cosim.vvp"] delay=1e-12

.include benches/include/dac_rtl.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock2.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_rtl

.tran 200p {tstop}
.control
save v(xdut.xcore.aoutp) v(xdut.xcore.aoutn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
run
let va = v(xdut.xcore.aoutp) - v(xdut.xcore.aoutn)
wrdata settle_wave.txt va v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
.endc
.end
