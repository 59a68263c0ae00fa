* Bias block currents
.include spice/analog.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vt vreft vss 0.27
Vb vrefb vss 0.10
Ibias vdd ibias 50u
Vip inp vss 0.185
Vin inn vss 0.185
Xana vreft vrefb ibias inp inn outp outn vrt vrb vdd vss jj_analog
Cp outp vss 2p
Cn outn vss 2p
Rx outp outn 1k
.control
set num_threads=1
op

* ratios to the targets
let r_ibd = @n.xana.xbias.xnd.nsg13_lv_nmos[ids]/50e-6
let r_ibt = @n.xana.xbias.xnt.nsg13_lv_nmos[ids]/20e-6
let r_ibb = @n.xana.xbias.xnb.nsg13_lv_nmos[ids]/20e-6
let r_tail1 = abs(@n.xana.xdrv.xt1.nsg13_lv_pmos[ids])/1.25e-3
let r_tail2 = abs(@n.xana.xdrv.xt2.nsg13_lv_pmos[ids])/1.25e-3
let r_vrt_m1 = @n.xana.xrt.xm1.nsg13_lv_nmos[ids]/40e-6
let r_vrt_md = @n.xana.xrt.xmd.nsg13_lv_nmos[ids]/20e-6
let r_vrt_rep = @n.xana.xrt.xm3.nsg13_lv_nmos[ids]/15e-6
let r_vrb_m1 = @n.xana.xrb.xm1.nsg13_lv_nmos[ids]/40e-6
let r_vrb_md = @n.xana.xrb.xmd.nsg13_lv_nmos[ids]/20e-6
let r_vrb_rep = @n.xana.xrb.xm3.nsg13_lv_nmos[ids]/15e-6
echo "ratio_ibd = $&r_ibd"
echo "ratio_ibt = $&r_ibt"
echo "ratio_ibb = $&r_ibb"
echo "ratio_tail1 = $&r_tail1"
echo "ratio_tail2 = $&r_tail2"
echo "ratio_vrt_follower = $&r_vrt_m1"
echo "ratio_vrt_cascode = $&r_vrt_md"
echo "ratio_vrt_replica = $&r_vrt_rep"
echo "ratio_vrb_follower = $&r_vrb_m1"
echo "ratio_vrb_cascode = $&r_vrb_md"
echo "ratio_vrb_replica = $&r_vrb_rep"

* analog power
let p_total = 1000*v(vdd)*(-i(vdd))
echo "power_analog_mw = $&p_total"
.endc
.end
