* sw_ron: on-resistance of the array's switches over the array's range 0.10..0.28 V
*
* Each switch on (EN = vdd, ENB = 0) with 1 mV across, both ends swept together over 0.10..0.28 V:
* the share switch (the unit's sn pair, 2 x 1.5 um tgate_h), the output switch (stage 7's one 1.5 um
* tgate_h), the pcH pair (2 x 3 um tgate) and pcL (one 3 um tgate).
* Figures (kohm): ron_share_max_kohm and ron_out_max_kohm, the largest over 0.10..0.27 V; ron_pch_kohm
* at VRT = 0.27 V and ron_pcl_kohm at VRB = 0.10 V, where each precharge switch ends its settling (its
* other end sits on its reference, so the last time constant is set there). Time constants with the
* top-plate capacitance at worst-case caps, CTOP = 1.1 Cu + Cpar = 1.1 x 296 fF + 26 fF = 352 fF
* (Cpar, the switches' junctions and overlaps: 322 fF - 296 fF at tt): tau_share_ns = ron_share_max
* CTOP/2 (budget 0.19 ns, Ron 1.3 kohm); tau_pc7_ns = the larger of ron_pch and ron_pcl times CTOP
* (budget 0.19 ns, review R2); tau_out_ns = ron_out_max CTOP COUT/(CTOP + COUT) with COUT = 85 fF
* (80 fF driver gate and the output switches), the output's charge sharing in its 3.85 ns window.
.param CTOP=352f COUT=85f
.csparam CTOP=352f
.csparam COUT=85f
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}
VENB ENB 0 0
VS S 0 0.1
VD1 D1 S 1m
VD2 D2 S 1m
VD3 D3 S 1m
VD4 D4 S 1m
XS1 S D1 EN ENB VDD VSS tgate_h
XS2 S D1 EN ENB VDD VSS tgate_h
XO  S D3 EN ENB VDD VSS tgate_h
XH1 S D2 EN ENB VDD VSS tgate
XH2 S D2 EN ENB VDD VSS tgate
XL  S D4 EN ENB VDD VSS tgate
.control
set num_threads=1
dc VS 0.10 0.28 0.01
let rsh = 1m/abs(i(VD1))
let rph = 1m/abs(i(VD2))
let rout = 1m/abs(i(VD3))
let rpl = 1m/abs(i(VD4))
let n27 = 17
let rshmax = vecmax(rsh[0,n27])/1000
let routmax = vecmax(rout[0,n27])/1000
let rpch = rph[n27]/1000
let rpcl = rpl[0]/1000
let tsh = rshmax*1000*CTOP/2*1e9
let tout = routmax*1000*CTOP*COUT/(CTOP+COUT)*1e9
let tpc = rpch
if rpcl > rpch
  let tpc = rpcl
end
let tpc7 = tpc*1000*CTOP*1e9
print v(s) rsh rout rph rpl
echo ron_share_max_kohm = $&rshmax
echo ron_out_max_kohm = $&routmax
echo ron_pch_kohm = $&rpch
echo ron_pcl_kohm = $&rpcl
echo tau_share_ns = $&tsh
echo tau_out_ns = $&tout
echo tau_pc7_ns = $&tpc7
.endc
.end
