* Output driver distortion

* full-scale tone at bin 31, VRB..VRT on each gate
.param vcm=0.185 vpk=0.085 fin={31/128*fclk}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib ib vss 50u
Vip inp vss dc {vcm} ac 0.5 sin({vcm} {vpk} {fin})
Vin inn vss dc {vcm} ac -0.5 sin({vcm} {-vpk} {fin})
Xdut inp inn outp outn ib vdd vss driver
Cp outp vss 2p
Cn outn vss 2p
Rx outp outn 1k
* clock rate as a node
Vfk fk 0 {fclk}
Rfk fk 0 1G
.control
set num_threads=1
op
let vsd_tail = v(vdd) - v(xdut.sp)
let vcm_out = (v(outp) + v(outn))/2
let idd = -i(vdd)
let power_mw = 1000*v(vdd)*idd
let itail_ma = 1000*(idd - 50e-6)/2
echo "tail_vsd_op_v = $&vsd_tail"
echo "vcm_out_v = $&vcm_out"
echo "itail_ma = $&itail_ma"
echo "power_mw = $&power_mw"
let tstop = 40e-9 + 128/v(fk)
set tstopv = "$&tstop"
ac lin 1 1e5 1e5
let gain_dc = mag(v(outp) - v(outn))
echo "gain_dc = $&gain_dc"
ac lin 1 60.5e6 60.5e6
* Each input carries half of the differential AC drive, so Cin per side is Im(Y)/w over 0.5.
let cin_ff = 1e15*imag(-i(vip))/(2*pi*60.5e6*0.5)
echo "cin_ff = $&cin_ff"
tran 10p $tstopv 40n 20p
wrdata driver_hd.dat v(outp) v(outn) v(xdut.sp) v(xdut.sn)
.endc
.end
