* Share and output switch residue
.param TW={1/fclk} TG=150p TR=50p
.csparam TW={1/fclk}
.param VSIG=0.1

VDD VDD 0 {vdd}
VSS VSS 0 0
VV VV 0 {VSIG}
* precharge, share and output phases
VPC  PC  0 PWL(0 0 {TG/2-TR/2} 0 {TG/2+TR/2} {vdd} {TW-TG/2-TR/2} {vdd} {TW-TG/2+TR/2} 0)
VPCB PCB 0 PWL(0 {vdd} {TG/2-TR/2} {vdd} {TG/2+TR/2} 0 {TW-TG/2-TR/2} 0 {TW-TG/2+TR/2} {vdd})
VSN  SN  0 PWL(0 0 {TW+TG/2-TR/2} 0 {TW+TG/2+TR/2} {vdd} {1.5*TW-TG/2-TR/2} {vdd} {1.5*TW-TG/2+TR/2} 0)
VSNB SNB 0 PWL(0 {vdd} {TW+TG/2-TR/2} {vdd} {TW+TG/2+TR/2} 0 {1.5*TW-TG/2-TR/2} 0 {1.5*TW-TG/2+TR/2} {vdd})
VOA  OA  0 PWL(0 0 {TW+TG/2-TR/2} 0 {TW+TG/2+TR/2} {vdd} {2*TW-TG/2-TR/2} {vdd} {2*TW-TG/2+TR/2} 0)
VOAB OAB 0 PWL(0 {vdd} {TW+TG/2-TR/2} {vdd} {TW+TG/2+TR/2} 0 {2*TW-TG/2-TR/2} 0 {2*TW-TG/2+TR/2} {vdd})
* The ideal hold switch stays on until the pc switches are off, so the output node takes the same
* precharge kick as the top, and it opens before the out switch turns on.
VRS  RS  0 PWL(0 {vdd} {TW-5p} {vdd} {TW} 0)

* share switch, U1 into U2
XU1 T1 T2 VV VV PC PCB VSS VDD SN SNB VDD VSS unit
XU2 T2 VV VV VV PC PCB VSS VDD VSS VDD VDD VSS unit
XD1a VV T1 VSS VDD VDD VSS tgate_h
XD1b VV T1 VSS VDD VDD VSS tgate_h

* output switch, U7A onto OUT
XU7A T7A OUT VV VV PC PCB VSS VDD OA OAB VDD VSS unit_7
XU7B T7B OUT VV VV PC PCB VSS VDD VSS VDD VDD VSS unit_7
XD7Aa VV T7A VSS VDD VDD VSS tgate_h
XD7Ab VV T7A VSS VDD VDD VSS tgate_h
XD7Ba VV T7B VSS VDD VDD VSS tgate_h
XD7Bb VV T7B VSS VDD VDD VSS tgate_h
COUT OUT 0 80f
SRST OUT T7A RS 0 SWRST
.model SWRST sw(vt={vdd/2} vh=0 ron=100 roff=1e15)

.control
set num_threads=1
save v(T1) v(T2) v(OUT)
let vlist = vector(10)*0.02 + 0.10
let vlist[9] = 0.27
let e1 = vector(10)
let e2 = vector(10)
let eo = vector(10)
let tstop = 2.5*TW
let tb = TW
let ta = 1.75*TW
let tob = TW + 25p
let toa = 2.25*TW
let i = 0
while i < 10
  let vs = vlist[i]
  alterparam VSIG = $&vs
  reset
  tran 5p $&tstop 0 20p
  meas tran t1b find v(T1) at=$&tb
  meas tran t2b find v(T2) at=$&tb
  meas tran t1a find v(T1) at=$&ta
  meas tran t2a find v(T2) at=$&ta
  meas tran ob find v(OUT) at=$&tob
  meas tran oa find v(OUT) at=$&toa
  let e1[i] = t1a - t1b
  let e2[i] = t2a - t2b
  let eo[i] = oa - ob
  let i = i + 1
end
* line fit, slope and kink
let mx = mean(vlist)
let dx = vlist - mx
let sxx = mean(dx*dx)
let s1 = mean(dx*e1)/sxx
let s2 = mean(dx*e2)/sxx
let so = mean(dx*eo)/sxx
let k1 = vecmax(abs(e1 - mean(e1) - s1*dx))
let k2 = vecmax(abs(e2 - mean(e2) - s2*dx))
let ko = vecmax(abs(eo - mean(eo) - so*dx))
let sh_slope = 1e6*s1
let sh_slope2 = 1e6*s2
let sh_abs = 1e6*abs(s1)
if abs(s2) > abs(s1)
  let sh_abs = 1e6*abs(s2)
end
let sh_kink = 1e6*k1
if k2 > k1
  let sh_kink = 1e6*k2
end
let sh_err = 1e6*vecmax(abs(e1))
if vecmax(abs(e2)) > vecmax(abs(e1))
  let sh_err = 1e6*vecmax(abs(e2))
end
let out_slope = 1e6*so
let out_abs = 1e6*abs(so)
let out_kink = 1e6*ko
let out_err = 1e6*vecmax(abs(eo))
print vlist e1 e2 eo
echo share_slope_from_ppm = $&sh_slope
echo share_slope_to_ppm = $&sh_slope2
echo share_slope_abs_ppm = $&sh_abs
echo share_kink_uv = $&sh_kink
echo share_err_max_uv = $&sh_err
echo out_slope_ppm = $&out_slope
echo out_slope_abs_ppm = $&out_abs
echo out_kink_uv = $&out_kink
echo out_err_max_uv = $&out_err
.endc
.end
