* Array share and hand-over for the model

.param tw = {1/fclk} tr = 50p tg = 150p
.param tsh = 3n tk = 8n
.param tlev = {16*tw}
.csparam tw = {1/fclk}
.csparam tsh = {tsh}
.csparam tk = {tk}
.csparam tlev = {tlev}
.param v0 = 0.10 v1 = 0.1425 v2 = 0.185 v3 = 0.2275 v4 = 0.27

Vsup VDDA 0 {vdd}
VSS VSS 0 0
Ib IB VSS 50u

* references, then one level in five steps
VRT VRT 0 PWL(0 0.27 {tk-1n} 0.27 {tk-0.9n} {v0} {tk+tlev} {v0} {tk+tlev+0.1n} {v1} {tk+2*tlev} {v1}
+ {tk+2*tlev+0.1n} {v2} {tk+3*tlev} {v2} {tk+3*tlev+0.1n} {v3} {tk+4*tlev} {v3} {tk+4*tlev+0.1n} {v4})
VRB VRB 0 PWL(0 0.10 {tk-1n} 0.10 {tk-0.9n} {v0} {tk+tlev} {v0} {tk+tlev+0.1n} {v1} {tk+2*tlev} {v1}
+ {tk+2*tlev+0.1n} {v2} {tk+3*tlev} {v2} {tk+3*tlev+0.1n} {v3} {tk+4*tlev} {v3} {tk+4*tlev+0.1n} {v4})

* share from stage 3 into stage 4
VPL3 PL_3_A 0 PULSE(0 {vdd} 0.1n {tr} {tr} 1.6n 1)
VPL3B PLB_3_A 0 PULSE({vdd} 0 0.1n {tr} {tr} 1.6n 1)
VPH4 PH_4_A 0 PULSE(0 {vdd} 0.1n {tr} {tr} 1.6n 1)
VPH4B PHB_4_A 0 PULSE({vdd} 0 0.1n {tr} {tr} 1.6n 1)
VSN3 SN_3_A 0 PULSE(0 {vdd} {tsh} {tr} {tr} {tw/2-tg-tr} 1)
VSN3B SNB_3_A 0 PULSE({vdd} 0 {tsh} {tr} {tr} {tw/2-tg-tr} 1)

* stage 7 hand-overs from tk
VSN7A SN_7_A 0 PULSE(0 {vdd} {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VSN7AB SNB_7_A 0 PULSE({vdd} 0 {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPH7A PH_7_A 0 PULSE(0 {vdd} {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPH7AB PHB_7_A 0 PULSE({vdd} 0 {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VSN7B SN_7_B 0 PULSE(0 {vdd} {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VSN7BB SNB_7_B 0 PULSE({vdd} 0 {tk+tw+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPH7B PH_7_B 0 PULSE(0 {vdd} {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})
VPH7BB PHB_7_B 0 PULSE({vdd} 0 {tk+tg/2} {tr} {tr} {tw-tg-tr} {2*tw})

Xarr VRT VRB OUTP OUTN
+ 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ SN_3_A SNB_3_A 0 VDDA PL_3_A PLB_3_A 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA PH_4_A PHB_4_A 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ SN_7_A SNB_7_A PH_7_A PHB_7_A 0 VDDA 0 VDDA
+ SN_7_B SNB_7_B PH_7_B PHB_7_B 0 VDDA 0 VDDA
+ VDDA VSS jj_array

Xdrv OUTP OUTN DOUTP DOUTN IB VDDA VSS driver
CLP DOUTP VSS 2p
CLN DOUTN VSS 2p
RL DOUTP DOUTN 1k

* Keep rshunt, because every top floats while its switches are off.
.option rshunt=1e12

.tran 10p {tk+5*tlev}
.control
set num_threads=1
save v(xarr.t_3_a_p) v(xarr.t_4_a_p) v(xarr.t_3_a_n) v(xarr.t_4_a_n) v(outp) v(outn) v(vrt)
run

* share time constant
let t1 = tsh + 0.3n
let t2 = tsh + 0.6n
foreach side p n
  let diff = v(xarr.t_4_a_{$side}) - v(xarr.t_3_a_{$side})
  meas tran d1 find diff at=$&t1
  meas tran d2 find diff at=$&t2
  let tau = (t2 - t1)/ln(d1/d2)
  echo tau_{$side} = $&tau
end

* hand-over step of each level
* With every unit at one level V, what the output node shows above V is the hand-over step.
foreach j 0 1 2 3 4
  let ta = tk + ($j + 1)*tlev - 2*tw
  let tb = ta + tw
  let te = tb + tw
  let tv = te - 0.2n
  meas tran lev find v(vrt) at=$&tv
  echo level_{$j} = $&lev
  foreach side p n
    meas tran ya avg v(out{$side}) from=$&ta to=$&tb
    meas tran yb avg v(out{$side}) from=$&tb to=$&te
    echo out_{$j}_a_{$side} = $&ya
    echo out_{$j}_b_{$side} = $&yb
  end
end
.endc
.end
