* Reference buffers under the array load
.include benches/blocks/refbuf_load.spice
.param code=0 load=1 iavg=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vt vreft vss 0.27
Vb vrefb vss 0.10
Ibt ibt vss 20u
Ibb ibb vss 20u
Xrt vreft vrt ibt vdd vss refbuf
Xrb vrefb vrb ibb vdd vss refbuf

* mean load, saturation check only
Ilt vrt vss {iavg*55e-6}
Ilb vss vrb {iavg*52e-6}

* phases and ideal array load
Xph q0 q1 q2 q3 h0 h1 h2 h3 e0 e1 e2 e3 p0 p1 p2 p3 r0 r1 r2 r3 refbuf_phases q={0.5/fclk}
Xarr vrt vrb aop aon q0 q1 q2 q3 h0 h1 h2 h3 e0 e1 e2 e3 p0 p1 p2 p3 r0 r1 r2 r3 refbuf_iarray
+ code={code} load={load}

* driver gates
Cop aop vss 80f
Con aon vss 80f

* clock rate as a node
Vfk fk 0 {fclk}
Rfk fk 0 1G

.control
set num_threads=1

* offsets, no load
op
let off_vrt_mv = 1000*(v(vrt) - v(vreft))
let off_vrb_mv = 1000*(v(vrb) - v(vrefb))
echo "off_vrt_mv = $&off_vrt_mv"
echo "off_vrb_mv = $&off_vrb_mv"
let idd = -i(vdd)
let power_mw = 1000*v(vdd)*idd
echo "power_mw = $&power_mw"

* least Vds - Vdsat per buffer
set worst_rt = 1
set worst_rb = 1
foreach mean 0 1
alterparam iavg=$mean
reset
op
let m_rt_nb = @n.xrt.xnb.nsg13_lv_nmos[vds] - @n.xrt.xnb.nsg13_lv_nmos[vdss]
let m_rt_nl = @n.xrt.xnl.nsg13_lv_nmos[vds] - @n.xrt.xnl.nsg13_lv_nmos[vdss]
let m_rt_mc3 = @n.xrt.xmc3.nsg13_lv_nmos[vds] - @n.xrt.xmc3.nsg13_lv_nmos[vdss]
let m_rt_m3 = @n.xrt.xm3.nsg13_lv_nmos[vds] - @n.xrt.xm3.nsg13_lv_nmos[vdss]
let m_rt_md = @n.xrt.xmd.nsg13_lv_nmos[vds] - @n.xrt.xmd.nsg13_lv_nmos[vdss]
let m_rt_mc = @n.xrt.xmc.nsg13_lv_nmos[vds] - @n.xrt.xmc.nsg13_lv_nmos[vdss]
let m_rt_m1 = @n.xrt.xm1.nsg13_lv_nmos[vds] - @n.xrt.xm1.nsg13_lv_nmos[vdss]
let m_rt_p0 = abs(@n.xrt.xp0.nsg13_lv_pmos[vds]) - abs(@n.xrt.xp0.nsg13_lv_pmos[vdss])
let m_rt_pr = abs(@n.xrt.xpr.nsg13_lv_pmos[vds]) - abs(@n.xrt.xpr.nsg13_lv_pmos[vdss])
let m_rt_pl = abs(@n.xrt.xpl.nsg13_lv_pmos[vds]) - abs(@n.xrt.xpl.nsg13_lv_pmos[vdss])
let m_rt_pc = abs(@n.xrt.xpc.nsg13_lv_pmos[vds]) - abs(@n.xrt.xpc.nsg13_lv_pmos[vdss])
let m_rt_px = abs(@n.xrt.xpx.nsg13_lv_pmos[vds]) - abs(@n.xrt.xpx.nsg13_lv_pmos[vdss])
let m_rt_ms = abs(@n.xrt.xms.nsg13_lv_pmos[vds]) - abs(@n.xrt.xms.nsg13_lv_pmos[vdss])
let m_rb_nb = @n.xrb.xnb.nsg13_lv_nmos[vds] - @n.xrb.xnb.nsg13_lv_nmos[vdss]
let m_rb_nl = @n.xrb.xnl.nsg13_lv_nmos[vds] - @n.xrb.xnl.nsg13_lv_nmos[vdss]
let m_rb_mc3 = @n.xrb.xmc3.nsg13_lv_nmos[vds] - @n.xrb.xmc3.nsg13_lv_nmos[vdss]
let m_rb_m3 = @n.xrb.xm3.nsg13_lv_nmos[vds] - @n.xrb.xm3.nsg13_lv_nmos[vdss]
let m_rb_md = @n.xrb.xmd.nsg13_lv_nmos[vds] - @n.xrb.xmd.nsg13_lv_nmos[vdss]
let m_rb_mc = @n.xrb.xmc.nsg13_lv_nmos[vds] - @n.xrb.xmc.nsg13_lv_nmos[vdss]
let m_rb_m1 = @n.xrb.xm1.nsg13_lv_nmos[vds] - @n.xrb.xm1.nsg13_lv_nmos[vdss]
let m_rb_p0 = abs(@n.xrb.xp0.nsg13_lv_pmos[vds]) - abs(@n.xrb.xp0.nsg13_lv_pmos[vdss])
let m_rb_pr = abs(@n.xrb.xpr.nsg13_lv_pmos[vds]) - abs(@n.xrb.xpr.nsg13_lv_pmos[vdss])
let m_rb_pl = abs(@n.xrb.xpl.nsg13_lv_pmos[vds]) - abs(@n.xrb.xpl.nsg13_lv_pmos[vdss])
let m_rb_pc = abs(@n.xrb.xpc.nsg13_lv_pmos[vds]) - abs(@n.xrb.xpc.nsg13_lv_pmos[vdss])
let m_rb_px = abs(@n.xrb.xpx.nsg13_lv_pmos[vds]) - abs(@n.xrb.xpx.nsg13_lv_pmos[vdss])
let m_rb_ms = abs(@n.xrb.xms.nsg13_lv_pmos[vds]) - abs(@n.xrb.xms.nsg13_lv_pmos[vdss])
let rt = vector(13)
let rb = vector(13)
let rt[0] = m_rt_nb
let rt[1] = m_rt_nl
let rt[2] = m_rt_mc3
let rt[3] = m_rt_m3
let rt[4] = m_rt_md
let rt[5] = m_rt_mc
let rt[6] = m_rt_m1
let rt[7] = m_rt_p0
let rt[8] = m_rt_pr
let rt[9] = m_rt_pl
let rt[10] = m_rt_pc
let rt[11] = m_rt_px
let rt[12] = m_rt_ms
let rb[0] = m_rb_nb
let rb[1] = m_rb_nl
let rb[2] = m_rb_mc3
let rb[3] = m_rb_m3
let rb[4] = m_rb_md
let rb[5] = m_rb_mc
let rb[6] = m_rb_m1
let rb[7] = m_rb_p0
let rb[8] = m_rb_pr
let rb[9] = m_rb_pl
let rb[10] = m_rb_pc
let rb[11] = m_rb_px
let rb[12] = m_rb_ms
let least_rt = vecmin(rt)
let least_rb = vecmin(rb)
echo "margins with mean load $mean, VRT (nb nl mc3 m3 md mc m1 p0 pr pl pc px ms):"
print rt
echo "margins with mean load $mean, VRB:"
print rb
let prev_rt = $worst_rt
let prev_rb = $worst_rb
if least_rt < prev_rt
set worst_rt = "$&least_rt"
end
if least_rb < prev_rb
set worst_rb = "$&least_rb"
end
end
echo "vmarg_vrt_min_v = $worst_rt"
echo "vmarg_vrb_min_v = $worst_rb"
alterparam iavg=0

* held codes, 240 periods each
let tstop = 240/v(fk)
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

* no load
alterparam load=0
reset
tran 10p 20n 0 20p
wrdata refbuf_tran_idle.dat v(vrt) v(vrb)
.endc
.end
