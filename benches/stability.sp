* Jujcap reference buffer stability
.include benches/blocks/refbuf_load.spice
.param step=2m on=0 code=85 tstep=200n
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference pins through 50 ohm
Vt vt0 vss pwl(0 0.27 {tstep} 0.27 {tstep+1n} {0.27+on*step})
Vb vb0 vss pwl(0 0.10 {tstep} 0.10 {tstep+1n} {0.10+on*step})
Rt vt0 vreft 50
Rb vb0 vrefb 50
Ibt ibt vss 20u
Ibb ibb vss 20u
Xrt vreft vrt ibt vdd vss refbuf
Xrb vrefb vrb ibb vdd vss refbuf

* phases and ideal array load
Xph q0 q1 q2 q3 h0 h1 h2 h3 e0 e1 e2 e3 p0 p1 p2 p3 r0 r1 r2 r3 refbuf_phases q={0.5/fclk}
Xarr vrt vrb aop aon q0 q1 q2 q3 h0 h1 h2 h3 e0 e1 e2 e3 p0 p1 p2 p3 r0 r1 r2 r3 refbuf_iarray
+ code={code}
Cop aop vss 80f
Con aon vss 80f

.control
set num_threads=1

* runs without and with the step
alterparam on=0
reset
tran 10p 500n 0 20p
wrdata stability_flat.dat v(vrt) v(vrb) v(vt0)
alterparam on=1
reset
tran 10p 500n 0 20p
wrdata stability_step.dat v(vrt) v(vrb) v(vt0)
.endc
.end
