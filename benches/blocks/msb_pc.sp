* msb_pc: stage 7 (MSB) unit precharge in its one quarter (review R2)
*
* A stage-7 unit (unit_7; its out switch off towards an output node at 0.185 V, the far side of the
* previous stage's share pair on its top) starts from the other reference (an ideal,
* charge-free switch sets it, and opens before the precharge) and precharges through pcH to VRT from
* VRB, or through pcL to VRB from VRT, in one quarter (T/2 less the 150 ps gap, 50 ps edges, T = 1/fclk).
* A twin unit gets the same window stretched by 1 ns. Both carry the same opening kick, so the
* difference of the two tops, each read 0.2 ns after its own window shut (the same leakage time),
* is the settling error of the quarter alone.
* Figures: msb_pc_err_uv (the larger of pcH and pcL, uV), msb_pc_err_lsb in LSB = 0.17 V/256,
* msb_pc_residue_ppm = error / (VRT - VRB) in ppm (budget 100 ppm = 1e-4 at ss_cold and ss_hot).
.param TW={1/fclk} TG=150p TR=50p TST=1n T1=1n
.csparam TW={1/fclk}
.csparam TST=1n
.csparam T1=1n
VDD VDD 0 {vdd}
VSS VSS 0 0
VRT VRT 0 0.27
VRB VRB 0 0.10
VMID VMID 0 0.185
* initial set (ideal switches) until T1; precharge from T1 + TG/2 for a quarter less the gap
VRS RS 0 PWL(0 {vdd} {T1-5p} {vdd} {T1} 0)
VP  P  0 PWL(0 0 {T1+TG/2-TR/2} 0 {T1+TG/2+TR/2} {vdd} {T1+TW/2-TG/2-TR/2} {vdd} {T1+TW/2-TG/2+TR/2} 0)
VPB PB 0 PWL(0 {vdd} {T1+TG/2-TR/2} {vdd} {T1+TG/2+TR/2} 0 {T1+TW/2-TG/2-TR/2} 0 {T1+TW/2-TG/2+TR/2} {vdd})
VPS  PS  0 PWL(0 0 {T1+TG/2-TR/2} 0 {T1+TG/2+TR/2} {vdd} {T1+TW/2-TG/2-TR/2+TST} {vdd} {T1+TW/2-TG/2+TR/2+TST} 0)
VPSB PSB 0 PWL(0 {vdd} {T1+TG/2-TR/2} {vdd} {T1+TG/2+TR/2} 0 {T1+TW/2-TG/2-TR/2+TST} 0 {T1+TW/2-TG/2+TR/2+TST} {vdd})
.model SWI sw(vt={vdd/2} vh=0 ron=100 roff=1e15)
* pcH from VRB to VRT: quarter (TH) and stretched (THS)
XUH  TH  VMID VRT VRB P  PB  VSS VDD VSS VDD VDD VSS unit_7
XUHS THS VMID VRT VRB PS PSB VSS VDD VSS VDD VDD VSS unit_7
XDHa VMID TH VSS VDD VDD VSS tgate_h
XDHb VMID TH VSS VDD VDD VSS tgate_h
XDHSa VMID THS VSS VDD VDD VSS tgate_h
XDHSb VMID THS VSS VDD VDD VSS tgate_h
SIH  TH  VRB RS 0 SWI
SIHS THS VRB RS 0 SWI
* pcL from VRT to VRB
XUL  TL  VMID VRT VRB VSS VDD P  PB  VSS VDD VDD VSS unit_7
XULS TLS VMID VRT VRB VSS VDD PS PSB VSS VDD VDD VSS unit_7
XDLa VMID TL VSS VDD VDD VSS tgate_h
XDLb VMID TL VSS VDD VDD VSS tgate_h
XDLSa VMID TLS VSS VDD VDD VSS tgate_h
XDLSb VMID TLS VSS VDD VDD VSS tgate_h
SIL  TL  VRT RS 0 SWI
SILS TLS VRT RS 0 SWI
.control
set num_threads=1
save v(TH) v(THS) v(TL) v(TLS)
let tstop = T1 + TW/2 + TST + 0.5n
tran 5p $&tstop 0 20p
* each top is read 0.2 ns after its own window shut, so both have leaked for the same time
let tm = T1 + TW/2 + 0.2n
let tms = tm + TST
meas tran vh find v(TH) at=$&tm
meas tran vhs find v(THS) at=$&tms
meas tran vl find v(TL) at=$&tm
meas tran vls find v(TLS) at=$&tms
let eh = abs(vh - vhs)
let el = abs(vl - vls)
let emx = eh
if el > eh
  let emx = el
end
let err_uv = 1e6*emx
let err_lsb = emx/(0.17/256)
let resid = 1e6*emx/0.17
let kick_h_mv = 1e3*(vhs - 0.27)
let kick_l_mv = 1e3*(vls - 0.10)

echo msb_pc_err_uv = $&err_uv
echo msb_pc_err_lsb = $&err_lsb
echo msb_pc_residue_ppm = $&resid
echo msb_pc_kick_h_mv = $&kick_h_mv
echo msb_pc_kick_l_mv = $&kick_l_mv
.endc
.end
