* Jujcap sfdr bench: the whole DAC, its deskew register on transistors, converting the specification's
* coherent tone: 128 words per record, 31 cycles (bin 31), full scale, at {fclk}.
* Each of the 128 points is the mean of v(OUTP) - v(OUTN) over one period starting where an output switch
* closes (stage 7's OUT enable rising, path A or B), so A/B skew and hand-over glitches count (review R6).
* python/post_sfdr.py reads the waveform and prints sfdr_dbc, sndr_db, hd2_dbc, hd3_dbc, image_dbc.
* Power: the supply's power plus what the bias and reference pins take, averaged over the last 128 periods.
* D pins are valid only from tsu before to th after each rising CLK edge (complement outside).

.param tck = {1/fclk}
.param t0 = {3*tck}                     $ rising CLK edge 0 (50% at the pin)
.param tsu = 0.6n th = 0.6n             $ setup and hold of D at the CLK pin (datasheet values)
.param nslow = 0                        $ one clock rate (D pins: benches/include/dpins.spice)
.param nwords = 146                     $ 128 in the record (the last whole periods) + 18 before it: the
*                                        latency (6 periods) and warm-up; the tone is periodic in 128 words
.param tstop = {t0 + nwords*tck}
.csparam tck = {tck}
.csparam vsup = {vdd}
.func word(n) {floor(127.5 + 127.5 * sin(2 * pi * 31 * n / 128) + 0.5)}

.include build/logic/deskew.spice
.include spice/array.spice
.include spice/timing.spice
.include spice/analog.spice
.include spice/core.spice
.include spice/jujcap_dac.spice
.include benches/include/dpins.spice

.include benches/include/pins.spice
.include benches/include/clock.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac

.tran 200p {tstop}
.control
save v(outp) v(outn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b) i(vdd) i(vreft) i(vrefb) v(ibias)
run
let tend = tran1.time[length(tran1.time) - 1]
let tfrom = tend - 128 * tck
meas tran idd avg i(vdd) from=$&tfrom to=$&tend
meas tran irt avg i(vreft) from=$&tfrom to=$&tend
meas tran irb avg i(vrefb) from=$&tfrom to=$&tend
meas tran vb avg v(ibias) from=$&tfrom to=$&tend
let pw = -idd * vsup - irt * 0.27 - irb * 0.10 + vb * 50e-6
let power_mw = pw * 1e3
echo "power_mw = $&power_mw"
let vout = v(outp) - v(outn)
wrdata sfdr_wave.txt vout v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b)
.endc
.end
