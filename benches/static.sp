* static: DNL/INL ramp of the capacitor array alone (jj_array), ideal phases, ideal references
*
* Ideal quarter phases Q0..Q3 and bridged phases H0..H3 of the period 2T (T = 1/fclk), 50 ps edges,
* 150 ps gaps between the 50% points; the stage drives follow the interface table (path B = path A
* phases + 2). Each stage's PH/PL is its precharge window ANDed with bit k (or not bit k) of the word
* that this path's unit serves in that window: the bit changes half a period before the window opens.
* VRT/VRB are ideal 0.27/0.10 V at every corner; 80 fF on OUTP and OUTN stand for the driver gate.
*
* Word n (n = 0, 1, ...; even n on path A) precharges stage s at n T + (s+2) T/2 (stage 7: (s+3) T/2)
* and is on the output in [n T + 6 T, n T + 7 T]. Words 0..NLEAD-1 and NPER words per code carry
* codes 0, 1, ..., 255. With a = Cu/(Cu + Cout) about 0.77 the level of the k-th word after a 1-LSB
* step is (1-a)^k LSB short: NPER = 4 leaves (0.23)^3 = 0.012 LSB on the last path-A word and
* (0.23)^4 = 0.003 LSB on the last path-B word; a ramp moves every level by the same fraction of its
* own step, so DNL moves by that fraction of its change only (< 0.005 LSB).
* Writes levels.txt in the run folder: 256 lines "code vA vB", each the mean of v(OUTP)-v(OUTN) over
* the out window (H0/H2, 50% to 50%) of the code's last path-A and last path-B word.
.include spice/array.spice

.param NLEAD=8 NPER=4 NCODE=256
.param TW={1/fclk} TG=150p TR=50p
.csparam TW={1/fclk}
.csparam TG=150p
.csparam NLEAD={NLEAD}
.csparam NPER={NPER}
.csparam NCODE={NCODE}
.param TSTOP={(NLEAD + NPER*NCODE + 7)*TW}
.csparam TSTOP={(NLEAD + NPER*NCODE + 7)*TW}

VDD VDD 0 {vdd}
VSS VSS 0 0
VRT VRT 0 0.27
VRB VRB 0 0.10
COUTP OUTP 0 80f
COUTN OUTN 0 80f

* quarter phases Q0..Q3 (2 ns less the gap at 250 MHz) and bridged phases H0..H3 (Qi + gap + Qi+1),
* with complements
VQ0  Q0  0 PULSE(0 {vdd} {0*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VQ0B Q0B 0 PULSE({vdd} 0 {0*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VQ1  Q1  0 PULSE(0 {vdd} {1*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VQ1B Q1B 0 PULSE({vdd} 0 {1*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VQ2  Q2  0 PULSE(0 {vdd} {2*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VQ2B Q2B 0 PULSE({vdd} 0 {2*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VQ3  Q3  0 PULSE(0 {vdd} {3*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VQ3B Q3B 0 PULSE({vdd} 0 {3*TW/2+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TW})
VH0  H0  0 PULSE(0 {vdd} {0*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})
VH0B H0B 0 PULSE({vdd} 0 {0*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})
VH1  H1  0 PULSE(0 {vdd} {1*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})
VH1B H1B 0 PULSE({vdd} 0 {1*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})
VH2  H2  0 PULSE(0 {vdd} {2*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})
VH2B H2B 0 PULSE({vdd} 0 {2*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})
VH3  H3  0 PULSE(0 {vdd} {3*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})
VH3B H3B 0 PULSE({vdd} 0 {3*TW/2+TG/2-TR/2} {TR} {TR} {TW-TG-TR} {2*TW})

* bit k of the word on each path at each stage: BIT_s_p (0 or 1 V, changes only while the window is shut)
* word index on path A at stage s: 2 floor((t - (s+2) T/2 + T/2)/(2T)); path B: that - T, + 1.
* code = min(255, max(0, floor((n - NLEAD)/NPER))); bit k = floor(code/2^k) - 2 floor(code/2^(k+1))
BBIT_0_A BIT_0_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-2*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/1) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-2*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/2)
BBIT_0_B BIT_0_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-2*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/1) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-2*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/2)
BBIT_1_A BIT_1_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-3*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/2) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-3*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/4)
BBIT_1_B BIT_1_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-3*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/2) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-3*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/4)
BBIT_2_A BIT_2_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-4*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/4) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-4*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/8)
BBIT_2_B BIT_2_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-4*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/4) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-4*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/8)
BBIT_3_A BIT_3_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-5*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/8) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-5*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/16)
BBIT_3_B BIT_3_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-5*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/8) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-5*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/16)
BBIT_4_A BIT_4_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-6*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/16) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-6*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/32)
BBIT_4_B BIT_4_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-6*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/16) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-6*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/32)
BBIT_5_A BIT_5_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-7*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/32) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-7*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/64)
BBIT_5_B BIT_5_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-7*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/32) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-7*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/64)
BBIT_6_A BIT_6_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-8*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/64) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-8*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/128)
BBIT_6_B BIT_6_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-8*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/64) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-8*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/128)
BBIT_7_A BIT_7_A 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-10*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/128) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-10*TW/2+TW/2)/(2*TW)))-NLEAD)/NPER)))/256)
BBIT_7_B BIT_7_B 0 V = floor(min(NCODE-1,max(0,floor(((2*floor((time-10*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/128) - 2*floor(min(NCODE-1,max(0,floor(((2*floor((time-10*TW/2-TW/2)/(2*TW))+1)-NLEAD)/NPER)))/256)

* stage drives: SN from its phase; PH = PC window and bit, PL = PC window and not bit
BPH_0_A  PH_0_A  0 V = v(H2)*v(BIT_0_A)
BPHB_0_A PHB_0_A 0 V = {vdd} - v(H2)*v(BIT_0_A)
BPL_0_A  PL_0_A  0 V = v(H2)*(1-v(BIT_0_A))
BPLB_0_A PLB_0_A 0 V = {vdd} - v(H2)*(1-v(BIT_0_A))
BPH_0_B  PH_0_B  0 V = v(H0)*v(BIT_0_B)
BPHB_0_B PHB_0_B 0 V = {vdd} - v(H0)*v(BIT_0_B)
BPL_0_B  PL_0_B  0 V = v(H0)*(1-v(BIT_0_B))
BPLB_0_B PLB_0_B 0 V = {vdd} - v(H0)*(1-v(BIT_0_B))
BPH_1_A  PH_1_A  0 V = v(H3)*v(BIT_1_A)
BPHB_1_A PHB_1_A 0 V = {vdd} - v(H3)*v(BIT_1_A)
BPL_1_A  PL_1_A  0 V = v(H3)*(1-v(BIT_1_A))
BPLB_1_A PLB_1_A 0 V = {vdd} - v(H3)*(1-v(BIT_1_A))
BPH_1_B  PH_1_B  0 V = v(H1)*v(BIT_1_B)
BPHB_1_B PHB_1_B 0 V = {vdd} - v(H1)*v(BIT_1_B)
BPL_1_B  PL_1_B  0 V = v(H1)*(1-v(BIT_1_B))
BPLB_1_B PLB_1_B 0 V = {vdd} - v(H1)*(1-v(BIT_1_B))
BPH_2_A  PH_2_A  0 V = v(H0)*v(BIT_2_A)
BPHB_2_A PHB_2_A 0 V = {vdd} - v(H0)*v(BIT_2_A)
BPL_2_A  PL_2_A  0 V = v(H0)*(1-v(BIT_2_A))
BPLB_2_A PLB_2_A 0 V = {vdd} - v(H0)*(1-v(BIT_2_A))
BPH_2_B  PH_2_B  0 V = v(H2)*v(BIT_2_B)
BPHB_2_B PHB_2_B 0 V = {vdd} - v(H2)*v(BIT_2_B)
BPL_2_B  PL_2_B  0 V = v(H2)*(1-v(BIT_2_B))
BPLB_2_B PLB_2_B 0 V = {vdd} - v(H2)*(1-v(BIT_2_B))
BPH_3_A  PH_3_A  0 V = v(H1)*v(BIT_3_A)
BPHB_3_A PHB_3_A 0 V = {vdd} - v(H1)*v(BIT_3_A)
BPL_3_A  PL_3_A  0 V = v(H1)*(1-v(BIT_3_A))
BPLB_3_A PLB_3_A 0 V = {vdd} - v(H1)*(1-v(BIT_3_A))
BPH_3_B  PH_3_B  0 V = v(H3)*v(BIT_3_B)
BPHB_3_B PHB_3_B 0 V = {vdd} - v(H3)*v(BIT_3_B)
BPL_3_B  PL_3_B  0 V = v(H3)*(1-v(BIT_3_B))
BPLB_3_B PLB_3_B 0 V = {vdd} - v(H3)*(1-v(BIT_3_B))
BPH_4_A  PH_4_A  0 V = v(H2)*v(BIT_4_A)
BPHB_4_A PHB_4_A 0 V = {vdd} - v(H2)*v(BIT_4_A)
BPL_4_A  PL_4_A  0 V = v(H2)*(1-v(BIT_4_A))
BPLB_4_A PLB_4_A 0 V = {vdd} - v(H2)*(1-v(BIT_4_A))
BPH_4_B  PH_4_B  0 V = v(H0)*v(BIT_4_B)
BPHB_4_B PHB_4_B 0 V = {vdd} - v(H0)*v(BIT_4_B)
BPL_4_B  PL_4_B  0 V = v(H0)*(1-v(BIT_4_B))
BPLB_4_B PLB_4_B 0 V = {vdd} - v(H0)*(1-v(BIT_4_B))
BPH_5_A  PH_5_A  0 V = v(H3)*v(BIT_5_A)
BPHB_5_A PHB_5_A 0 V = {vdd} - v(H3)*v(BIT_5_A)
BPL_5_A  PL_5_A  0 V = v(H3)*(1-v(BIT_5_A))
BPLB_5_A PLB_5_A 0 V = {vdd} - v(H3)*(1-v(BIT_5_A))
BPH_5_B  PH_5_B  0 V = v(H1)*v(BIT_5_B)
BPHB_5_B PHB_5_B 0 V = {vdd} - v(H1)*v(BIT_5_B)
BPL_5_B  PL_5_B  0 V = v(H1)*(1-v(BIT_5_B))
BPLB_5_B PLB_5_B 0 V = {vdd} - v(H1)*(1-v(BIT_5_B))
BPH_6_A  PH_6_A  0 V = v(H0)*v(BIT_6_A)
BPHB_6_A PHB_6_A 0 V = {vdd} - v(H0)*v(BIT_6_A)
BPL_6_A  PL_6_A  0 V = v(H0)*(1-v(BIT_6_A))
BPLB_6_A PLB_6_A 0 V = {vdd} - v(H0)*(1-v(BIT_6_A))
BPH_6_B  PH_6_B  0 V = v(H2)*v(BIT_6_B)
BPHB_6_B PHB_6_B 0 V = {vdd} - v(H2)*v(BIT_6_B)
BPL_6_B  PL_6_B  0 V = v(H2)*(1-v(BIT_6_B))
BPLB_6_B PLB_6_B 0 V = {vdd} - v(H2)*(1-v(BIT_6_B))
BPH_7_A  PH_7_A  0 V = v(Q2)*v(BIT_7_A)
BPHB_7_A PHB_7_A 0 V = {vdd} - v(Q2)*v(BIT_7_A)
BPL_7_A  PL_7_A  0 V = v(Q2)*(1-v(BIT_7_A))
BPLB_7_A PLB_7_A 0 V = {vdd} - v(Q2)*(1-v(BIT_7_A))
BPH_7_B  PH_7_B  0 V = v(Q0)*v(BIT_7_B)
BPHB_7_B PHB_7_B 0 V = {vdd} - v(Q0)*v(BIT_7_B)
BPL_7_B  PL_7_B  0 V = v(Q0)*(1-v(BIT_7_B))
BPLB_7_B PLB_7_B 0 V = {vdd} - v(Q0)*(1-v(BIT_7_B))

XARR VRT VRB OUTP OUTN
+ Q0 Q0B VSS VDD H1 H1B
+ Q2 Q2B VSS VDD H3 H3B
+ Q1 Q1B PH_0_A PHB_0_A PL_0_A PLB_0_A
+ Q3 Q3B PH_0_B PHB_0_B PL_0_B PLB_0_B
+ Q2 Q2B PH_1_A PHB_1_A PL_1_A PLB_1_A
+ Q0 Q0B PH_1_B PHB_1_B PL_1_B PLB_1_B
+ Q3 Q3B PH_2_A PHB_2_A PL_2_A PLB_2_A
+ Q1 Q1B PH_2_B PHB_2_B PL_2_B PLB_2_B
+ Q0 Q0B PH_3_A PHB_3_A PL_3_A PLB_3_A
+ Q2 Q2B PH_3_B PHB_3_B PL_3_B PLB_3_B
+ Q1 Q1B PH_4_A PHB_4_A PL_4_A PLB_4_A
+ Q3 Q3B PH_4_B PHB_4_B PL_4_B PLB_4_B
+ Q2 Q2B PH_5_A PHB_5_A PL_5_A PLB_5_A
+ Q0 Q0B PH_5_B PHB_5_B PL_5_B PLB_5_B
+ Q3 Q3B PH_6_A PHB_6_A PL_6_A PLB_6_A
+ Q1 Q1B PH_6_B PHB_6_B PL_6_B PLB_6_B
+ H0 H0B PH_7_A PHB_7_A PL_7_A PLB_7_A
+ H2 H2B PH_7_B PHB_7_B PL_7_B PLB_7_B
+ VDD VSS jj_array

.control
set num_threads=1
save v(OUTP) v(OUTN)
* uic: no operating point (floating tops; the lead-in words settle them); max step 1 ns: the levels are flat between
* edges, and the source edges are breakpoints. Measured: about 100 time points a word, 3.3 iterations a point
tran 20p $&TSTOP 0 1n uic
let vd = v(OUTP) - v(OUTN)
linearize vd
let dt = time[1] - time[0]
let nt = length(time)
let c = 0
let bad = 0
while c < NCODE
  let na = NLEAD + NPER*c + NPER - 2
  let ia1 = ceil((na*TW + 6*TW + TG/2)/dt)
  let ia2 = floor((na*TW + 7*TW - TG/2)/dt)
  let ib1 = ia1 + floor(TW/dt + 0.5)
  let ib2 = ia2 + floor(TW/dt + 0.5)
  if ib2 >= nt
    let bad = bad + 1
    break
  end
  let va = mean(vd[ia1,ia2])
  let vb = mean(vd[ib1,ib2])
  if c = 0
    echo $&c $&va $&vb > levels.txt
  else
    echo $&c $&va $&vb >> levels.txt
  end
  let c = c + 1
end
echo static_codes_written = $&c
echo static_window_misses = $&bad
.endc
.end
