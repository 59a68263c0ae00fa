* Jujcap reference levels with codes held
.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 0
.csparam tck = {tck}
.csparam t0 = {3/fclk}

* codes 0x00, 0x55, 0xAA, 0xFF, 0x00
.func word(n) {85*u(n - 29.5)*(floor((n - 30)/14) + 1)*u(71.5 - n)}

.include benches/include/dac_beh.spice
.include benches/include/dpins.spice
.include benches/include/pins.spice
.include benches/include/clock.spice
.include benches/include/options.spice
Xdut CLK D0 D1 D2 D3 D4 D5 D6 D7 RSTN VREFT VREFB IBIAS OUTP OUTN VDD 0 jujcap_dac_beh

.tran 200p {t0 + 87*tck}
.control
set num_threads=1
save v(xdut.xcore.vrt) v(xdut.xcore.vrb)
run
let dv = v(xdut.xcore.vrt) - v(xdut.xcore.vrb)

* VRT - VRB late in each hold
let k = 0
let lo = 1e3
let hi = -1e3
while k < 5
  let ta = t0 + (14*k + 26)*tck
  let tb = ta + 4*tck
  meas tran dvk avg dv from=$&ta to=$&tb
  let dvk_mv = 1e3*dvk
  echo "dv_hold$&k = $&dvk_mv"
  if dvk_mv < lo
    let lo = dvk_mv
  end
  if dvk_mv > hi
    let hi = dvk_mv
  end
  let k = k + 1
end
let spread = hi - lo
echo "dv_spread_mv = $&spread"
.endc
.end
