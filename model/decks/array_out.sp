* Array output recursion for the model

.param tw = {1/fclk} tr = 50p tg = 150p
.param tk = 2n
.param nper = 24
.csparam tw = {tw}
.csparam tk = {tk}
.csparam nper = {nper}
.csparam tg = {tg}

Vsup VDDA 0 {vdd}
VSS VSS 0 0
Ib IB VSS 50u
VRT VRT 0 0.27
VRB VRB 0 0.10

* stage 7 hand-overs: path A precharged high, path B low
VSN7A SN_7_A 0 PULSE(0 {vdd} {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VSN7AB SNB_7_A 0 PULSE({vdd} 0 {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPH7A PH_7_A 0 PULSE(0 {vdd} {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPH7AB PHB_7_A 0 PULSE({vdd} 0 {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VSN7B SN_7_B 0 PULSE(0 {vdd} {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VSN7BB SNB_7_B 0 PULSE({vdd} 0 {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPL7B PL_7_B 0 PULSE(0 {vdd} {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPL7BB PLB_7_B 0 PULSE({vdd} 0 {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})

Xarr VRT VRB OUTP OUTN
+ 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ SN_7_A SNB_7_A PH_7_A PHB_7_A 0 VDDA 0 VDDA
+ SN_7_B SNB_7_B 0 VDDA PL_7_B PLB_7_B 0 VDDA
+ VDDA VSS jj_array

Xdrv OUTP OUTN DOUTP DOUTN IB VDDA VSS driver
CLP DOUTP VSS 2p
CLN DOUTN VSS 2p
RL DOUTP DOUTN 1k

* Keep rshunt, because every top floats while its switches are off.
.option rshunt=1e12

.tran 10p {tk+nper*tw+tg}
.control
set num_threads=1
save v(outp) v(outn) v(doutp) v(doutn)
run

* period means of the last A and B periods, each from its switch's closing
* The sfdr bench reads the driver's output the same way, so its output pole is in these means.
let ta = tk + tg/2 + (nper - 2)*tw
let tb = ta + tw
let te = tb + tw
let node = v(outp) - v(outn)
let dout = v(doutp) - v(doutn)
meas tran node_a avg node from=$&ta to=$&tb
meas tran node_b avg node from=$&tb to=$&te
meas tran dout_a avg dout from=$&ta to=$&tb
meas tran dout_b avg dout from=$&tb to=$&te
echo node_a = $&node_a
echo node_b = $&node_b
echo dout_a = $&dout_a
echo dout_b = $&dout_b
.endc
.end
