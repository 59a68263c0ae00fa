* Jujcap swing bench

* code 0, then code 255
.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 0                        $ one clock rate
.csparam tck = {tck}
.func word(n) {255 * u(n - 15.5)}

.include benches/include/dac_beh.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_beh

.tran 200p {t0 + 36*tck}
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
run
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata swing_wave.txt vout vcm v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
.endc
.end
