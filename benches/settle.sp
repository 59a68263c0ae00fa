* Jujcap settle bench: the whole DAC (deskew register's gate netlist on transistors) runs one sequence of full-scale
* and mid-scale steps twice, at {fclk} and at fclk/2. Runs of three words make the steps fall on path A
* and on path B in turn: 0, 255, 0, 128, 127, 255 (x3 each), twice over. The array output v(AOUTP) -
* v(AOUTN) is taken where each output switch opens (the end of stage 7's phase). The output recursion
* y[n] = a x[n] + (1-a) y[n-1] does not depend on the rate, so any difference between the two runs, word
* by word, is incomplete settling at {fclk} (review R5). python/post_settle.py prints error_lsb.

.param slow = 1                          $ 1: at fclk; 2: at fclk/2 (set by alterparam below)
.param tck = {slow/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param tstop = {t0 + 50*tck}
.csparam tstop1 = {tstop}
.func sw(m) {255*u(m-0.5)*u(1.5-m) + 128*u(m-2.5)*u(3.5-m) + 127*u(m-3.5)*u(4.5-m) + 255*u(m-4.5)}
.func word(n) {sw(floor(n/3) - 6*floor(n/18))}
* (Not the RTL in d_cosim: Icarus cannot be started again after the reset between the two runs, and the
* second run then had a deskew register with no ports.)

.include build/logic/deskew.spice
.include spice/array.spice
.include spice/timing.spice
.include spice/analog.spice
.include spice/core.spice
.include spice/jujcap_dac.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac

.control
save v(xdut.xcore.aoutp) v(xdut.xcore.aoutn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
let tstop = tstop1
tran 200p $&tstop
let va = v(xdut.xcore.aoutp) - v(xdut.xcore.aoutn)
wrdata settle_fast.txt va v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
alterparam slow = 2
reset
let tstop2 = 2 * tstop
tran 200p $&tstop2
let va = v(xdut.xcore.aoutp) - v(xdut.xcore.aoutn)
wrdata settle_slow.txt va v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
.endc
.end
