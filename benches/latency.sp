* Jujcap latency bench

* settling words, bit pulses, full-scale steps
* The pulses are three words apart and the steps come in runs of 3 or 4 words, so that each kind falls on
* both ping-pong paths.
.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 0                        $ one clock rate
.func lw(m) {u(0.5 - (m - 3*floor(m/3))) * pow(2, floor(m/6))}
.func fs(k) {255*(u(k+0.5)*u(2.5-k) + u(k-5.5)*u(8.5-k) + u(k-12.5)*u(15.5-k) + u(k-18.5)*u(21.5-k))}
.func lwd(m) {u(m+0.5)*u(47.5-m)*lw(m) + fs(m-48)}
.func word(n) {lwd(n - 16)}

.include benches/include/dac_beh.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_beh

.tran 200p {t0 + 98*tck}
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
run
let vout = v(outp) - v(outn)
wrdata latency_wave.txt vout v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
