* Stage 7 eq and precharge

* The second buffer's quarter is 1 ns longer, so the difference between the two pairs, each read 0.2 ns
* after its own window, is the settling residue of the real window.
.param TW={1/fclk} TG=220p TR=50p TST=1n T1=1n
.csparam T1={T1}
.csparam TST={TST}
.csparam vsup={vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0
VRT VRT 0 0.27
VRB VRB 0 0.10
VMID VMID 0 0.185

* start with P at VRT, N at VRB
VRS RS 0 PWL(0 {vdd} {T1-5p} {vdd} {T1} 0)
.model SWI sw(vt={vdd/2} vh=0 ron=100 roff=1e15)
SIP TP VRT RS 0 SWI
SIN TN VRB RS 0 SWI
SIPS TPS VRT RS 0 SWI
SINS TNS VRB RS 0 SWI

* least clkgen quarter and a stretched one
VQP QP 0 PWL(0 0 {T1+TG/2-TR/2} 0 {T1+TG/2+TR/2} {vdd} {T1+TW/2-TG/2-TR/2} {vdd} {T1+TW/2-TG/2+TR/2} 0)
VQPS QPS 0 PWL(0 0 {T1+TG/2-TR/2} 0 {T1+TG/2+TR/2} {vdd} {T1+TW/2-TG/2-TR/2+TST} {vdd} {T1+TW/2-TG/2+TR/2+TST} 0)
XBUF 0 QP 0 0 0 0 0 SN SNB PH PHB PL PLB EQ EQB SN_B SNB_B PH_B PHB_B PL_B PLB_B EQ_B EQB_B VDD VSS stagebuf_7
XBUFS 0 QPS 0 0 0 0 0 SNS SNBS PHS PHBS PLS PLBS EQS EQBS SNS_B SNBS_B PHS_B PHBS_B PLS_B PLBS_B EQS_B EQBS_B VDD VSS stagebuf_7

* pairs with the array's top loading
XUP TP VMID VRT VRB PH PHB PL PLB VSS VDD VDD VSS unit_7
XUN TN VMID VRT VRB PL PLB PH PHB VSS VDD VDD VSS unit_7
XDPa VMID TP VSS VDD VDD VSS tgate_h
XDPb VMID TP VSS VDD VDD VSS tgate_h
XDNa VMID TN VSS VDD VDD VSS tgate_h
XDNb VMID TN VSS VDD VDD VSS tgate_h
XEQ TP TN EQ EQB VDD VSS tgate
XUPS TPS VMID VRT VRB PHS PHBS PLS PLBS VSS VDD VDD VSS unit_7
XUNS TNS VMID VRT VRB PLS PLBS PHS PHBS VSS VDD VDD VSS unit_7
XDPSa VMID TPS VSS VDD VDD VSS tgate_h
XDPSb VMID TPS VSS VDD VDD VSS tgate_h
XDNSa VMID TNS VSS VDD VDD VSS tgate_h
XDNSb VMID TNS VSS VDD VDD VSS tgate_h
XEQS TPS TNS EQS EQBS VDD VSS tgate

.control
set num_threads=1
save v(TP) v(TN) v(TPS) v(TNS) v(EQ) v(PH) v(PHS) v(QP)
let tstop = T1 + TST + 3n
tran 2p $&tstop 0 10p
let half = vsup/2

* eq residual
meas tran te when v(EQ)=$&half fall=1
meas tran tpc when v(PH)=$&half rise=1
meas tran tend when v(PH)=$&half fall=1
meas tran tends when v(PHS)=$&half fall=1
meas tran vpa find v(TP) at=$&T1
meas tran vna find v(TN) at=$&T1
let tm = te + 20p
meas tran vpe find v(TP) at=$&tm
meas tran vne find v(TN) at=$&tm
let eq_res = 100*abs(vpe - vne)/abs(vpa - vna)

* precharge residue
let tr1 = tend + 0.2n
let tr2 = tends + 0.2n
meas tran vp find v(TP) at=$&tr1
meas tran vn find v(TN) at=$&tr1
meas tran vps find v(TPS) at=$&tr2
meas tran vns find v(TNS) at=$&tr2
let ep = abs(vp - vps)
let en = abs(vn - vns)
let emx = ep
if en > ep
  let emx = en
end
let resid = 1e6*emx/0.17
let err_lsb = emx/(0.17/256)
let pc_ns = 1e9*(tend - tpc)
let gap_ps = 1e12*(tpc - te)

echo eq_residual_pct = $&eq_res
echo msb_pc_residue_ppm = $&resid
echo msb_pc_err_lsb = $&err_lsb
echo msb_pc_window_ns = $&pc_ns
echo eq_pc_gap_ps = $&gap_ps
.endc
.end
