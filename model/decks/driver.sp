* Driver figures for the model

.param vcm = 0.185 vpk = 0.085 fin = {31/128*fclk}
.csparam fin = {fin}
.csparam tstop = {40n + 128/fclk}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ib IB VSS 50u
Vip INP VSS DC {vcm} AC 0.5 SIN({vcm} {vpk} {fin})
Vin INN VSS DC {vcm} AC -0.5 SIN({vcm} {-vpk} {fin})
Xdut INP INN OUTP OUTN IB VDD VSS driver
CP OUTP VSS 2p
CN OUTN VSS 2p
RX OUTP OUTN 1k

.control
set num_threads=1
op

* static transfer over the full scale, 0.17 V differential peak
foreach vd -0.17 -0.15 -0.13 -0.11 -0.09 -0.07 -0.05 -0.03 -0.01 0.01 0.03 0.05 0.07 0.09 0.11 0.13 0.15 0.17
  let vp = 0.185 + $vd/2
  let vn = 0.185 - $vd/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  op
  let vo = v(outp) - v(outn)
  echo held $vd = $&vo
end
alter vip dc = 0.185
alter vin dc = 0.185
op

* low-frequency gain and input capacitance
ac lin 1 1e5 1e5
let gain_dc = mag(v(outp) - v(outn))
echo gain_dc = $&gain_dc
ac lin 1 $&fin $&fin
let cin_ff = 1e15*imag(-i(vip))/(2*pi*fin*0.5)
echo cin_ff = $&cin_ff

tran 10p $&tstop 40n 20p
wrdata driver_tone.txt v(outp) - v(outn) v(inp) - v(inn)
.endc
.end
