* Jujcap settle bench, stretched quarters

.param tstr = 1n
.param tw = {1/fclk}
.param tck = {tw + tstr}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 52
.param t1 = {t0 + 2*nslow*tck}
.param tstop = {t1 + (nslow + 8)*tck}
.csparam tck = {tck}

* words of the settle bench
.func sw(m) {255*u(m-0.5)*u(1.5-m) + 128*u(m-2.5)*u(3.5-m) + 127*u(m-3.5)*u(4.5-m) + 255*u(m-4.5)*u(7.5-m)}
.func sq(j) {sw(floor((j - 20) / 3))}
.func word(n) {sq(n - nslow*u(n - nslow + 0.5))}

.include benches/include/dac_beh.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_beh

* stretched two-rate CLK
* CLK stays high tstr longer each period, so Q0, Q2 and every H window grow by tstr while Q1 and Q3 keep
* half a period of fclk. The hand-over to the fast source falls where both are low.
Vclks clkslow 0 pulse(0 {vdd} {t0 - 2*tck - 25p} 50p 50p {tw + 2*tstr - 50p} {2*tck})
Vclkf clkfast 0 pulse(0 {vdd} {t1 - tck - 25p} 50p 50p {tw/2 + tstr - 50p} {tck})
Bclk clks 0 V = time < t1 - tw/4 ? v(clkslow) : v(clkfast)
Rclk clks CLK 50

.tran 200p {tstop}
.control
set num_threads=1
save v(xdut.xcore.aoutp) v(xdut.xcore.aoutn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
run
let va = v(xdut.xcore.aoutp) - v(xdut.xcore.aoutn)
wrdata settle_wave.txt va v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)

* word period for the post-script
echo $&tck > settle_period.txt
.endc
.end
