* Jujcap swing bench: the whole DAC (deskew register as RTL in d_cosim) with code 0 held for 16 words,
* then code 255 for 19. python/post_swing.py takes each level as the mean of v(OUTP) - v(OUTN) over the
* output periods 12-15 (words 5-9 or so, all code 0) and 31-34 (code 255 held for at least seven words,
* so the output recursion y[n] = a x[n] + (1-a) y[n-1] has settled), and prints fs_db = 20 log10 of their
* difference over 300 mVpp, fs_vpp_mv and the output common mode out_cm_mv.

.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 0                        $ one clock rate (D pins: benches/include/dpins.spice)
.csparam tck = {tck}
.func word(n) {255 * u(n - 15.5)}
.model deskew_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/deskew_cosim.vvp"] delay=0.3n

.include benches/include/dac_rtl.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_rtl

.tran 200p {t0 + 36*tck}
.control
save v(outp) v(outn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
run
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata swing_wave.txt vout vcm v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
.endc
.end
