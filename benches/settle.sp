* Jujcap settle bench

* same words at fclk/2, then at fclk
.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 52                        $ words at fclk/2
.param tstop = {t0 + 2*nslow*tck + (nslow + 8)*tck}
.csparam tck = {tck}
.csparam nslow = {nslow}
* code runs of three words after 20 words of code 0, in which the references move from the operating
* point to the array's switching load (with 12, ss_hot showed that move as 0.51 LSB on the held zero in the CI run of commit c4c0716)
.func sw(m) {255*u(m-0.5)*u(1.5-m) + 128*u(m-2.5)*u(3.5-m) + 127*u(m-3.5)*u(4.5-m) + 255*u(m-4.5)*u(7.5-m)}
.func sq(j) {sw(floor((j - 20) / 3))}
.func word(n) {sq(n - nslow*u(n - nslow + 0.5))}

.include benches/include/dac_beh.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock2.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_beh

.tran 200p {tstop}
.control
set num_threads=1
save v(xdut.xcore.aoutp) v(xdut.xcore.aoutn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
run
let va = v(xdut.xcore.aoutp) - v(xdut.xcore.aoutn)
wrdata settle_wave.txt va v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
.endc
.end
