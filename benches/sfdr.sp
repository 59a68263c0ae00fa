* Jujcap sfdr bench
.param tck = {1/fclk}
.param t0 = {3*tck}                     $ rising CLK edge 0, 50% at the pin
.param tsu = 0.6n th = 0.6n             $ setup and hold of D at the CLK pin
.param nslow = 0
.param nwords = 146                     $ warm-up and 128 recorded
.param tstop = {t0 + nwords*tck}
.csparam tck = {tck}
.csparam vsup = {vdd}
.func word(n) {floor(127.5 + 127.5 * sin(2 * pi * 31 * n / 128) + 0.5)}

* The deskew register is on gate cells in the tt run at 250 MS/s, which carries the power row, and is
* its behavioural view in the other runs, because the gate cells are more than half of a run's time.
* The model bench sets gatereg = 0 for its own tt run. The .if chooses the instance, since ngspice keeps
* the first of two subcircuits of one name even in a false branch.
.include build/logic/deskew.spice
.include benches/include/dac_beh.spice
.param gatereg = {vdd == 1.2 && fclk == 2.5e8}
.if (gatereg == 1)
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac
.else
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_beh
.endif

.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock.spice
.include benches/include/options.spice

.tran 200p {tstop}
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.sn_7_a) v(xdut.xcore.sn_7_b) i(vdd) i(vreft) i(vrefb) v(ibias)
run

* power over the record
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
