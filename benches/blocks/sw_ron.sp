* Array switch on-resistance

* CTOP is 1.1 Cu plus 26 fF of switch junctions and overlaps (1.1 x 296 fF + 26 fF), and COUT the
* 80 fF driver gate with the output switches.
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
