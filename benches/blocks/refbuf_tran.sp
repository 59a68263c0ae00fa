* refbuf_tran: the two reference buffers under the array's load (review R3).
* Pins at the array levels (VREFT 0.27 V, VREFB 0.10 V), each buffer's IB sunk by an ideal 20 uA (the bias
* block's own bench checks that current). Prints each buffer's offset against its pin and Vds - Vdsat of every
* device at the operating point, then runs the ideal 36-unit array load (benches/blocks/refbuf_load.spice) at
* {fclk} for held codes 0x00, 0x55, 0xAA, 0xFF and for no load; benches/blocks/refbuf_tran.py reads the
* waveforms and prints the error at the end of every precharge and the VRT - VRB spread between codes.
.include benches/blocks/refbuf_load.spice
.param code=0 load=1 q={0.5/fclk} gap=0.1n tedge=50p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vt vreft vss 0.27
Vb vrefb vss 0.10
Ibt ibt vss 20u
Ibb ibb vss 20u
Xrt vreft vrt ibt vdd vss refbuf
Xrb vrefb vrb ibb vdd vss refbuf
* quarter phases Qi and bridged phases Hi = Qi + gap + Q(i+1) of the period 2T, 0..1 V
Vq0 q0 vss pulse(0 1 {0*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vq1 q1 vss pulse(0 1 {1*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vq2 q2 vss pulse(0 1 {2*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vq3 q3 vss pulse(0 1 {3*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vh0 h0 vss pulse(0 1 {0*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Vh1 h1 vss pulse(0 1 {1*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Vh2 h2 vss pulse(0 1 {2*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Vh3 h3 vss pulse(0 1 {3*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Xarr vrt vrb aop aon q0 q1 q2 q3 h0 h1 h2 h3 refbuf_iarray code={code} load={load}
* the driver's gates on the array outputs
Cop aop vss 80f
Con aon vss 80f
* the clock rate as a node, for the control block
Vfk fk 0 {fclk}
Rfk fk 0 1G
.control
set num_threads=1
op
let off_vrt_mv = 1000*(v(vrt) - v(vreft))
let off_vrb_mv = 1000*(v(vrb) - v(vrefb))
echo "off_vrt_mv = $&off_vrt_mv"
echo "off_vrb_mv = $&off_vrb_mv"
* Vds - Vdsat of every device that must stay saturated (PMOS as magnitudes)
let m_rt_m1 = @n.xrt.xm1.nsg13_lv_nmos[vds] - @n.xrt.xm1.nsg13_lv_nmos[vdss]
let m_rt_m2 = @n.xrt.xm2.nsg13_lv_nmos[vds] - @n.xrt.xm2.nsg13_lv_nmos[vdss]
let m_rt_nl = @n.xrt.xnl.nsg13_lv_nmos[vds] - @n.xrt.xnl.nsg13_lv_nmos[vdss]
let m_rt_px = abs(@n.xrt.xpx.nsg13_lv_pmos[vds]) - abs(@n.xrt.xpx.nsg13_lv_pmos[vdss])
let m_rt_pu = abs(@n.xrt.xpu.nsg13_lv_pmos[vds]) - abs(@n.xrt.xpu.nsg13_lv_pmos[vdss])
let m_rt_pr = abs(@n.xrt.xpr.nsg13_lv_pmos[vds]) - abs(@n.xrt.xpr.nsg13_lv_pmos[vdss])
let m_rb_m1 = @n.xrb.xm1.nsg13_lv_nmos[vds] - @n.xrb.xm1.nsg13_lv_nmos[vdss]
let m_rb_m2 = @n.xrb.xm2.nsg13_lv_nmos[vds] - @n.xrb.xm2.nsg13_lv_nmos[vdss]
let m_rb_nl = @n.xrb.xnl.nsg13_lv_nmos[vds] - @n.xrb.xnl.nsg13_lv_nmos[vdss]
let m_rb_px = abs(@n.xrb.xpx.nsg13_lv_pmos[vds]) - abs(@n.xrb.xpx.nsg13_lv_pmos[vdss])
let m_rb_pu = abs(@n.xrb.xpu.nsg13_lv_pmos[vds]) - abs(@n.xrb.xpu.nsg13_lv_pmos[vdss])
let m_rb_pr = abs(@n.xrb.xpr.nsg13_lv_pmos[vds]) - abs(@n.xrb.xpr.nsg13_lv_pmos[vdss])
echo "vmarg_vrt_m1_v = $&m_rt_m1"
echo "vmarg_vrt_m2_v = $&m_rt_m2"
echo "vmarg_vrt_nl_v = $&m_rt_nl"
echo "vmarg_vrt_px_v = $&m_rt_px"
echo "vmarg_vrt_pu_v = $&m_rt_pu"
echo "vmarg_vrt_pr_v = $&m_rt_pr"
echo "vmarg_vrb_m1_v = $&m_rb_m1"
echo "vmarg_vrb_m2_v = $&m_rb_m2"
echo "vmarg_vrb_nl_v = $&m_rb_nl"
echo "vmarg_vrb_px_v = $&m_rb_px"
echo "vmarg_vrb_pu_v = $&m_rb_pu"
echo "vmarg_vrb_pr_v = $&m_rb_pr"
let idd = -i(vdd)
let power_mw = 1000*v(vdd)*idd
echo "power_mw = $&power_mw"
* 25 periods to fill the pipeline and settle the decaps, then 5 periods measured (post-script)
let tstop = 60/v(fk)
set tstopv = "$&tstop"
alterparam code=0
reset
tran 10p $tstopv 0 20p
wrdata refbuf_tran_0.dat v(vrt) v(vrb)
alterparam code=85
reset
tran 10p $tstopv 0 20p
wrdata refbuf_tran_85.dat v(vrt) v(vrb)
alterparam code=170
reset
tran 10p $tstopv 0 20p
wrdata refbuf_tran_170.dat v(vrt) v(vrb)
alterparam code=255
reset
tran 10p $tstopv 0 20p
wrdata refbuf_tran_255.dat v(vrt) v(vrb)
alterparam load=0
reset
tran 10p 20n 0 20p
wrdata refbuf_tran_idle.dat v(vrt) v(vrb)
.endc
.end
