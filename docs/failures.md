# Design failures

Each failure met while building Jujcap: symptom, cause, fix. Newest last.

## Bench word source stuck at zero after the first period
- Symptom: the D-pin word source of the whole-DAC benches (benches/include/dpins.spice) gave the right bits
  around the first clock edge and zero on every pin after 2.5 ns.
- Cause: ngspice names are case-blind. The period parameter was called `T` and the functions' time argument
  `t`, so inside each `.func` the period became the time itself.
- Fix: the period is `tck` and the functions' argument `x`; a comment in the file says why. (ngspice's
  `.func` also refused the ternary and logic operators here: validity is a product of unit steps `u()`.)

## d_cosim took the clock from the wrong pin
- Symptom: the RTL deskew register in d_cosim changed its outputs at the wrong times: bit 7 followed an
  input step after one clock edge instead of four and a half periods.
- Cause: d_cosim maps a Verilog vector's bits MSB first: the first node listed is the highest bit. The
  wrapper took `in[0]` as the clock, which was the last node listed (D7).
- Fix: nodes are listed MSB first, `[DIN7 .. DIN0 CLK]` for `in = {din[7:0], clk}`; found with a
  pass-through module that rotates the vector, noted in spice/deskew_rtl.spice.

## Gate-level bench of the deskew register would not compile
- Symptom: Icarus stopped on the kit's sg13g2_stdcell Verilog models ("ifnone with an edge-sensitive path
  is not supported"); with the specify blocks stripped every check failed, since the flip-flops read
  `delayed_*` nets that only the specify blocks drive.
- Cause: the cell models need timing-check support that Icarus lacks.
- Fix: the gate netlist is flattened by Yosys into the cells' Liberty functions (flow/glsim.tcl) and run
  on the same bench as the RTL (tb/run_rtl.sh): 0 failures of 31,955 checks on both.

## A long instance line left the clock generator and stage buffers unpowered
- Symptom: in the first whole-DAC run every quarter phase stayed at 0 V while CLK toggled; the timing
  group saw its bench's supply current at zero.
- Cause: ngspice 45 replaces a node token that has the name of a parameter (here `vdd`, with `.param vdd`
  from the corner) by the parameter's value where the token stands at position 100 or later of an
  instance line. The instance lines of `jj_timing` (121 tokens) and `jj_array` (114) end with VDD.
- Fix: the core's supply port is `VDDC` (spice/core.spice), the block benches name their supply `vsup`,
  and the comment in core.spice says why. Found by the timing group; reproduction decks were kept in its
  scratch folder.

## Every phase stuck at 0 V in the clock generator's first cut
- Symptom: the clock generator's outputs never moved.
- Cause: ngspice is case-blind: an inner net `q0` and the port `Q0` were one net.
- Fix: inner nets renamed (`q0n`), and the schematic generator checks for names that differ only in case.

## Clock generator's operating point failed at ss_cold
- Symptom: "timestep too small, trouble with node clk" at the start of the block bench at ss_cold.
- Cause: the parity latches are bistable and the clock was already running at t = 0.
- Fix: the block bench ramps its supply over 1 ns and starts CLK at 2 ns; the whole-DAC benches start
  CLK two periods after t = 0.

## Stage buffer edges too slow, complements skewed (first cut)
- Symptom: 130 ps edges on stage 7's SNB and 67-82 ps elsewhere at tt; X/XB skew 20-36 ps.
- Cause: a small NOR drove the phase splitter directly; a transmission gate passes falling edges faster
  than rising ones.
- Fix: a buffer after the NOR, drivers sized to their loads, the splitter's transmission gate with its
  PMOS 2.5 times its NMOS and a weak cross-coupled pair: 77 ps worst edge, 12 ps worst skew.

## Stage 7's switch pulse at the 1.75 ns limit at ss
- Symptom: the shortest switch pulse was 1.751 ns at the ss corners.
- Cause: the NOR sizing added 28 ps of break-before-make on a 199 ps gap.
- Fix: balanced NORs and most of the non-overlap gap set by an rppd RC (whose spread over corners is 1.6
  against 2.2 for gate delays): 1.791 ns.

## H phases ended after the quarter they bridge
- Symptom: H ended 16 ps after Q(i+1) ended, against the interface.
- Cause: discharging the PMOS stack node slowed H's fall.
- Fix: a 1 um NMOS on the input that ends H: H now lies 9-28 ps inside Qi..Q(i+1).

## Path A/B offset from the output switches
- Symptom: with mismatch, path A's levels stood 0.28-0.34 LSB from path B's, and the cross-path DNL
  reached 0.35 LSB (tt, two samples).
- Cause: each of the four output switches borrows about 3 fC of channel charge from the output node while
  on; the kit's length and threshold mismatch of that charge is a constant offset per path.
- Fix: the output switch is half of a share pair (1.5 um); the other half stays off so that the top plate
  carries the same devices as in every other stage. A/B spread down to about 0.075 LSB over six seeds; the
  held-off half leaves a -45 to -108 ppm ratio error at the 6/7 pair (0.05-0.08 LSB of DNL at 127/128),
  cause not found yet.

## Half-size dummy on the output node did not cancel the output switch's kick
- Symptom: a 1.5 um NMOS dummy cut the signal-dependent kick from 0.58 to 0.14 %/V at tt; a 2.1 um one gave
  0.015 %/V at tt but -0.17, -0.12 and +0.25 %/V at the other corners and a larger kink at ff_hot.
- Cause: how an opening switch splits its charge depends on the corner.
- Fix: no dummy; the output switch's residue stays a listed miss (review R7).

## Block benches that measured something else
- sw_residue: the output node was not preset, then the slope included the precharge kick; an ideal,
  charge-free switch now holds the output node on the unit's top through the precharge opening.
- msb_pc: leakage through an off switch during the extra 1 ns (0.37 nA at ff_hot) counted as settling
  error (118 ppm); each top is now read 0.2 ns after its own window closes.
- An AC bench of top-plate capacitance showed 0.2-0.8 fF differences even between A and B of one stage:
  an off switch's small-signal capacitance depends on microvolts across it at the operating point. Dropped;
  the share-ratio transient is the measure.
- timing_phases counted eight false bit errors in precharge windows cut off at the ends of the run; the
  check now covers only whole windows.

## Driver: tail headroom, then HD3
- Symptom: with the plan's 55 um pair at 2 x 1.5 mA the tails kept only 0.07-0.09 V at ss_cold (rule 0.12
  V); with that fixed, HD3 stayed near -48 dBc at every corner against the -55 dBc budget.
- Cause: 55 um at 1.5 mA needs Vsg of about 0.74 V at -40 C with the gate at VRT. The plan's gain of
  0.885 left out the 1 kohm across the outputs: the real load is 240 || 500 ohm, so each device swings
  about 35% of its current, and the curvature of Vsg gives about -48 dBc (a hand estimate agrees).
- Fix: tails 2 x 1.25 mA with L = 0.5 um, pair 64 um (headroom met at every corner). HD3 is open: an
  output-sink variant with common-mode feedback lost saturation at the hot corners (-45 dBc) and was
  dropped.

## Reference buffer: follower in triode, offsets, recovery
- Symptom: VRT 42 mV low at ff_hot; then +7 mV on VRB; 2-3 mV left at the end of a precharge with 20 pF.
- Cause: the follower's drain (the shunt's gate, about 0.37 V) sat too close to VOUT = 0.27 V; the level
  shift's 20 uA came out of the follower's current and broke its equal density with the replica; the
  follower's loop is weak above about 100 MHz.
- Fix: a 0.22 V level shift between the follower's drain and the shunt's gate; one more current-source
  unit for it; 60 pF of decap. Still open: offsets of up to 12.7 mV and 0.5-0.9 LSB left at the end of a
  precharge at some corners (review R3).

## xschem exited 10 on a good netlist
- Symptom: the bias cell's netlist was written but xschem exited 10.
- Cause: a pin's direction in the .sym (out) differed from the .sch (iopin).
- Fix: made them equal.

## Clock generator and stage buffers too large to simulate (second cut)
- Symptom: the first cut met every timing budget but had 1,410 MOS (81% of the core); a whole-DAC run at
  tt took 13 min for 36 periods, and the sfdr run (146 periods, with the deskew register's 940 MOS) 65 min.
- Cause: per signal a buffer, a TG splitter, a cross-coupled pair and two drivers; a NOR only to equalise
  SN's delay.
- Fix: one fork per switch signal (input gate, TG standing in for the third inversion, two inverter
  drivers), static parity latches, fewer H gates: 795 MOS, same budgets met at four corners, swing bench at
  tt 6.3 min instead of 13.

## Second cut: complements, edges, A/B skew, quarters
- Complements 50 ps apart: two inversions against three left the complement late by a pre-driver's delay;
  an always-on TG (PMOS 2.5 times its NMOS) before the true driver stands for the third inversion: 4-8 ps.
- PH/PL edges 105-175 ps at ss_hot with NAND/NOR gates or bit-steered TGs driving the switch gates: one
  fork per signal with a NAND(QP, bit) input gate and inverter drivers, 84-93 ps.
- OUT A/B skew 21-40 ps (limit 10): the dynamic parity node was lifted by the Miller charge of the line
  gates and moved under the phi1 edge; static parity latches, 0.3 um holding devices and a slow latch clock
  chain (L = 0.8 um): 2-9 ps.
- Gaps 76-109 ps at tt: stage 7's QP gates loaded Q0/Q2 only; its QL inverter now carries as much gate.
- Quarter 1.73 ns at ss_cold: phi1 and phi2 differed by up to 96 ps with the CLK NMOS of phi2's NOR; set to
  0.52 um (a calibration, not a structure: listed as a margin to watch).
- Gap 79 ps at ff_hot: feedback rppd 12 to 23 um long (12 kohm).

## Operating point at ss_cold
- Symptom: gmin and source stepping failed at ss_cold with VDD at full value and CLK low; ngspice fell back
  to a transient operating point, once it failed outright; small size changes flipped it.
- Cause: many nodes carry femtoamperes at -40 C (dynamic latch nodes, stack nodes): the matrix is near
  singular. Not the parity, which has one DC solution (a half keeper); a .nodeset on all parity nodes did
  not help.
- Fix: `.option rshunt=1e12` (0.3 pA at 0.3 V) in the timing bench and in benches/include/options.spice.
- Then: the whole DAC with the deskew register's flip-flops on transistors (sfdr at ss_cold) failed gmin,
  source stepping and the transient operating point with 1e12 and 1e11, and the first CI run lost that
  run. With 1e10 (benches/include/options.spice) gmin and source stepping still fail at ss_cold in every
  whole-DAC bench, and ngspice's transient operating point succeeds; the CI run of 2026-12-22 notes it, as
  it does for refbuf_tran at every corner and sw_residue at tt and ss_cold (not analysed yet). Latches may
  start unresolved: every whole-DAC bench runs at least 12 clock periods before its first measured one.

## Settle bench: a scalar indexed
- Symptom: the settle bench stopped at once ("indexing a scalar (tstop1)").
- Cause: a `.csparam` is a scalar in ngspice's control language; `tstop1[0]` is refused.
- Fix: `let tstop = tstop1`.

## Power figure missing from the sfdr bench
- Symptom: the first sfdr runs printed no power_mw ("RHS ... invalid").
- Cause: the control block used v(vdd), which the save list left out.
- Fix: the supply's value comes from `.csparam vsup = {vdd}`.

## Settle bench: no deskew register in its second run
- Symptom: the settle bench's run at fclk/2 printed "mismatched XSPICE/co-simulator input counts: 9/0" and
  signoff voided the run.
- Cause: the bench runs twice in one ngspice process (alterparam, reset); Icarus inside d_cosim cannot be
  started again, so after the reset the RTL deskew register had no ports.
- Fix: first, the settle bench carried the deskew register's gate netlist on transistors, as sfdr does
  (27 minutes a corner); then both rates went into one transient (the first 38 clock edges 2 T apart, the
  same 38 words again T apart; benches/include/clock2.spice), with the register back in d_cosim.

## Latency bench: spread 1-2 at every corner in the first CI run
- Symptom: the CI run of the first cut failed latency at all four corners (spread_cycles 1 to 2), though
  the cross-correlation gave one latency.
- Cause: every code change was an event, pulse ends included; a one-LSB pulse's end lands on the periods
  of its start's recursion tail, (1-a) of it, and of the paths' output offset, so its best lag wandered
  (at tt: 0.33 against 0.47 LSB at L and L+1).
- Fix: only the starts of pulses and runs are events; the offset between the paths is taken out (later
  replaced, see the next entry).

## Latency bench: a one-LSB pulse counted as not seen at ss_hot
- Symptom: latency at ss_hot gave spread_cycles 1 with weak_events 1 (tt and ss_cold: 0); the first bit-0
  pulse moved its output by 0.48 LSB at the latency against the half-LSB threshold, the same pulse on the
  other path by 1.1 LSB.
- Cause: the level of code 0 still moved by 0.2-0.3 LSB a period 60 ns after the start (the reference
  buffers settling to the switching load), and the offset between the paths' output levels, taken out as
  one median over the run, was not the one near the first pulses.
- Fix: 24 words of lead-in (was 12); each event's response is its output step less the step two periods
  before it, which goes between the same two paths, so a path offset drops out even where it drifts; the
  full-scale steps fall both ways on both paths (a run of four words moves them). tests/test_posts.py
  plants a path offset that drifts from 0.6 LSB to 0 along the run.
- Outcome (CI run of 2026-12-22): spread 0 at tt, ss_cold and ff_hot; still 1 at ss_hot, now with the first
  one-LSB pulse at lag 5 (0.58 LSB against 0.43 at lag 6): a 0.34 LSB kick four periods before the pulse's
  output, when its bit enters stage 0, the reference buffers being the suspected carrier (row pending).

## Settle error from the reference buffers
- Symptom: settle.error_lsb 0.95 LSB at tt and 1.32 LSB at ss_cold (register on transistors, two runs),
  1.06 and 1.20 LSB with both rates in one transient; the fast half's full-scale words were 0.7-1.2 LSB
  short, and code-0 words already 0.2-0.8 LSB off in the periods before a full-scale step.
- Cause: the reference buffers' recovery (their block bench: 0.5-0.9 LSB left at the end of a precharge).
  A copy of the project with VRT and VRB from ideal sources gave 0.13 LSB at tt (2026-12-22).
- Fix: none yet; the row stays pending with the reference buffer's rows.

## 400 MS/s at the slow corners (stretch row)
- Symptom: in the CI run the sfdr bench at 400 MHz gave no value at ss_hot ("the output switches of paths
  A and B do not alternate": stage 7's enables switched once and stayed), and 21.9 dBc at ss_cold with the
  image at fs/2 - fin at -21.9 dBc and hand-over intervals up to 128 ps off one period; 51.4 dBc at tt,
  51.2 at ff_hot.
- Cause (ss_hot): the timing group's bench at 400 MHz and ss_hot shows quarters Q0 and Q3 following CLK
  and Q1, Q2 never rising: the clock generator's divide-by-two does not toggle at 400 MHz at that corner.
  At ss_cold the same bench (run build/w/lead/tp400, 2026-12-23) gives quarters down to 0.56 ns,
  overlapping phases and 5 bit errors, and the sfdr bench of the CI run of 4897a6b read 7.1 dBc there:
  the divider does divide, but not cleanly at a 1.25 ns half period.
- Fix: none yet (a stretch row; on the pending list).

## Eq pulse and the last stage's precharge
- Symptom: the first stage buffers with eq gave EQ pulses of 0.42-0.73 ns and eq-to-precharge gaps of
  150-330 ps, so stage 7's precharge, which has only one quarter, kept 0.62 ns at ss_cold (timing_phases,
  timing_pc7). The eq delay's input inverter was small against the rppd, so gate delays set most of the
  pulse, and a chain of three inverters plus a three-input NAND set the gap.
- Fix: the precharge enable is NOR(qdb, not bit), one gate after the end of eq, and the fork keeps its
  two-input NAND on the phase line, so the precharge still ends with the line. Stage 7 has a shorter eq
  delay (1.3 kohm against 2.4 kohm). Eq leaves 0.4-1.3% of the P-N difference (budget 10%).

## Stage 7's pcL at ss_hot
- Symptom: with eq, stage 7's precharge after eq settled to 2.5e-4 at ss_hot (msb_pc, budget 1e-4), on
  the pcL side (N side from the eq level to VRB).
- Cause: one 3 um pcL gate (0.40 kohm at ss_hot, 0.15 ns with the unit) in a window of 1.14 ns.
- Fix: pcL is two 3 um gates in every unit, as pcH, so every top keeps the same devices; residue
  57-81 ppm at the four corners. The stage buffers' precharge forks were widened for 12 um of switches.

## VRB shunt in triode
- Symptom: the VRB buffer's NMOS shunt had Vds - Vdsat of -0.016 to -0.083 V at every corner.
- Cause: no NMOS of the kit's models has a Vdsat below about 0.15 V at 125 C, whatever its size, and the
  shunt sits at Vds = 0.10 V.
- Fix: the regulating device is a PMOS pull-up from VDD and the sink an rppd resistor.

## Reference offsets up to -12.7 mV
- Symptom: VRT 6-13 mV below its pin at tt, ss_hot and ff_hot.
- Cause: the follower and its replica ran at different Vds (the level shift was fixed at 0.22 V while VRT
  and VRB are 0.17 V apart), and drain-induced threshold shift is 30-60 mV/V even at L 2-4 um. A first
  PMOS-shunt version without cascodes still gave +-10 mV.
- Fix: follower and replica are cascoded from one bias, so both drains sit at the same level; offsets are
  now -3.7 to +3.2 mV.

## Follower loop without compensation
- Symptom: the stability bench read 39-613 % overshoot on the first PMOS-shunt buffer.
- Cause: the high impedance at the shunt's gate and the 60 pF decap make a two-pole loop.
- Fix: 4 kohm in series with 10 pF at that node; 0.03-0.15 % now. The uncompensated buffer is kept as
  the planted fault tests/cases/refbuf_ring.patch.

## Bias currents outside 10 %
- Symptom: driver tail 0.876x at ss_cold, 1.113x at ff_hot; VRT replica 0.88x at the ss corners.
- Cause: the tail (L 0.5 um) ran at Vsd 0.14 V against its diode's 0.6 V; the NMOS mirrors at L 1 um
  read high where their outputs sit 0.7 V above the diode.
- Fix: tail L 1 um, mirrors L 8 um; all ratios now 0.93-1.09.

## Top-to-top coupling in the drawn array
- Symptom: on the extracted array the share ratio was 0.63-0.78 % off one half (budget 100 ppm) and the
  static DNL 2.3-2.6 LSB at tt (0.044 LSB on the schematic), though every top's own capacitance was equal
  within 0.011 fF.
- Cause: each top coupled about 1.5 fF to each neighbouring column's top and to the next stage's top of
  its path, mostly in the share-switch strip (Metal1 stripes 7 um long, 0.35 um apart). A top that floats
  follows its neighbours' precharge steps. With those couplings moved to ground the DNL fell to 0.46 LSB.
- Fix: a 19 um column pitch, grounded TopMetal1 strips between the plates, each side of the share switch
  contacted on its own half of the finger, grounded Metal1 to Metal3 shields in the switch strip and the
  drive lines under a grounded cover where the share tracks cross them. The coupling fell to 0.11 fF per
  neighbour and the share error to 515-852 ppm.

## Top plates still coupled through the switch strip
- Symptom: after the first shields the share ratio of the pair (1,2) was still 572 ppm from 1/2 at tt and
  852 ppm at ff_hot, against about 160 and 350 ppm on the schematic. Each top coupled about 0.11 fF to its
  sharing partner and to the units in the next columns.
- Cause: Magic counts a fringe from one layer to another across up to 8 um and stops it only at a shape on
  the layer it reaches, so a VSS wire on one layer did not screen two tops on neighbouring layers. The
  ahead track crossed the right unit's riser, the left unit's Metal1 crossed the right unit's share row,
  and track ends faced each other.
- Fix: the ahead track hops over the riser on Metal5 above a VSS Metal4 plate, the left unit's rows meet
  on Metal3 over VSS pads, each end of the share finger has one contact, and VSS shapes on Metal1 to Metal5
  separate the tops. The coupling fell to 0.017 fF between partners and 0.029 fF to the next column, and
  the share error to 157 ppm at tt and 395 ppm at ff_hot (133 ss_cold, 180 ss_hot), close to the
  schematic's own. Every top gained 5.2 fF from the shields (352 fF).

## Share ratio on the schematic
- Symptom: with no layout the share ratio is 104-161 ppm from 1/2 at tt and up to 348 ppm at ff_hot
  (budget 100), with opposite signs on the P and N sides.
- Cause: the tops' capacitance depends on their voltage. With half the reference span (0.1425-0.2275 V) the
  error halves exactly (51-78 ppm at tt), so it is not a fixed capacitance difference; the MIM is linear in
  the kit's model, which leaves the switches' junctions on each top. P and N tops sit at opposite
  references when they receive, hence the opposite signs.
- Fix: none yet. The static ramp counts the effect in DNL (0.044 LSB at tt with mismatch off before pcL was
  doubled).

## Slow settling of the references
- Symptom: settle read 0.54 LSB at tt, 1.82 at ss_hot and 0.75 at ff_hot (0.13 at tt with ideal
  references). After the rate doubled, VRT - VRB drifted by about 0.3 LSB over 20 periods; with codes held
  it still moved 0.4-0.7 mV between 120 and 330 ns after power-up (ss_cold, ff_hot).
- Cause: the follower loop's integrator, not the replica's gate filter. Cutting CS and CA to a quarter left
  the tail of a load step unchanged; cutting CZ shortened it. After the mean load changes, X reaches the
  shunt's new gate voltage only as CZ (10 pF) charges through RZ, a 40-60 ns tail. VRB was the slow one:
  its shunt carried 0.1 mA, so its loop crossed over at 11-25 MHz, close to the 4 MHz zero.
- Fix: RD 0.33 kohm and MS 320/0.13 um, so VRB's shunt carries 0.22 mA at the same Vsg on VRT; CZ 4 pF and
  RZ 3.5 kohm. VRB now crosses over at 21-45 MHz and VRT keeps at least 47 degrees of phase margin. A 27 uA
  load step settles to 0.05 LSB in 40-80 ns instead of 210-290 ns. Both buffers draw 1.55 mW at tt (1.03
  before) and the stability bench reads 3.8-5.0 % (0.03-0.15 % before). CS and CA at 2.4 pF gave 3 degrees
  more margin but filter a step at the pin so much that the stability bench's pin step no longer shows how
  the loop settles (the planted ringing copy then read 12 % at ss_cold and under 10 % elsewhere); they stay
  at 1 pF. CZ 3.2 pF settled faster but read 7.6-8.3 % overshoot, too near the 10 % limit.

## Every whole-DAC run void at ss_cold
- Symptom: in the CI run of this change every whole-DAC bench at ss_cold stopped before its transient: gmin
  stepping, source stepping and the transient operating point failed ("singular matrix" at an eq delay
  node, then "timestep too small" in the clock generator).
- Cause: not isolated. The eq delays (an rppd into a MOS capacitor in each stage buffer) and the second
  reference buffers are new; the 1e10 ohm node shunts that carried the first cut's operating point no
  longer did.
- Fix: rshunt 3e9 ohm in the whole-DAC benches; the operating point of the swing deck converged with it
  at ss_cold, and the timing bench kept every bit with it.

## sfdr runs void by a control-block echo
- Symptom: both review runs of the sfdr bench finished their transient and wrote their waveform, but
  signoff voided them: "&gates: no such variable".
- Cause: the register switch was a netlist parameter only, and the control block echoed it.
- Fix: the same expression is also a control parameter (.csparam).

## Stage buffer edges and non-overlap after the wider precharge switches
- Symptom: with pcL doubled, timing_phases gave a 112-126 ps edge at ss_cold and ss_hot (budget 100) and
  70-77 ps of non-overlap at ff_hot between stage -1's SN and stage 0's PH on path B (budget 80).
- Cause: stage -1's PL used the small SN fork for 12 um of pcL, and the bridged phase H0 ended 8 ps after
  its quarter, so stage 0's precharge ended late against the next share.
- Fix: stage -1's PL uses the precharge fork, the precharge forks were widened for 12 um, and the H line
  gate's NMOS went from 5 to 6 um (7 um cut the non-overlap issue but put the A/B out-edge skew at 10.9 ps
  at ss_hot). Edges 55-95 ps, non-overlap 88 ps at ff_hot, skew 9.6 ps at ss_hot.

## Whole-DAC runs slow with any XSPICE instance
- Symptom: the sfdr run at tt with the register on transistors took 45 minutes, the other sfdr runs 24-27,
  and trtol or itl4 did not change a single timepoint of them.
- Cause: the D-pin bridges and the register in d_cosim are XSPICE instances, and with any of them ngspice
  took 2.2-2.4 times as many Newton iterations over the whole DAC. On 30-word sfdr decks (2026-12-23, one
  thread each, build/w/ci): at tt 39,645 iterations with the D-pin bridges against 17,984 without; at
  ss_hot 34,646 with d_cosim and the bridges against 14,252 with the register's gate netlist and no XSPICE.
  The gate netlist costs about 60 % more per iteration, so it ends 15 % faster than d_cosim at ss_hot and
  2.4 times faster than the bridged gate netlist at tt.
- Fix: the D pins are plain B-sources with 50 ps linear edges, their edge count, phase and words computed
  once as node voltages (ngspice expands nested .func calls in place: with such sources also standing in
  for the register, ngspice's own code took 36 % of a run's time, against 19 % with them in the D pins
  alone), and the register is its gate netlist in every whole-DAC bench. d_cosim is no longer used.

## RSTN misses the falling-edge registers at 250 MHz
- Symptom: the first routed run of the deskew register (flow/run_flow.sh, 4.0 ns, RSTN and D in the pin
  window) gave a setup slack of -1.52 ns at the slow corner and -1.44 ns at the fast one, on the paths from
  rst_n to the five falling-edge registers. Repair could not improve them, and a path from rst_n to the
  rising-edge registers was left at -0.14 ns behind them.
- Cause: the falling-edge registers sample rst_n directly. RSTN may change anywhere from 0.6 ns after a
  rising edge to 0.6 ns before the next, so the falling edge lies inside the interval where it moves, and
  no placement can time it. A register that catches RSTN as it moves can go metastable at that edge.
- Fix: the falling-edge registers take their reset from a rising-edge register of rst_n (rst_n_q), and
  their bit lines are held at 0x80 by rst_n_q from the rising edge that samples RSTN low, so every output
  is still known within a period of RSTN falling. That hold is not a data path and is left untimed in
  flow/deskew.sdc. Routed (`signoff sim signoff/jujcap.toml flow`, 2026-12-23): setup slack 0.228 ns,
  hold 0.156 ns, no violations; the reset test passes on the RTL and the gate netlist with RSTN falling
  0.7 ns after and 0.7 ns before a rising edge.

## The model's output recursion from capacitances
- Symptom: the first model bench at tt (2026-12-23) gave 53.3 dBc against the transistor run's 55.6 dBc on the
  same tone, and a circuit distortion of 51.6 dBc against 54.8 dBc. Both spurs were HD3.
- Cause: a_out came from capacitances, the stage 7 unit against the output node and the driver's input
  (0.773). The sfdr bench reads period means of the driver's output, and the driver's output pole lowers
  each word's step in those means. The transistor run's own fit gave 0.665. The model's larger tone at the
  driver's input made its cubic 2-3 dB too strong.
- Fix: a_out is read from a block run (model/decks/array_out.sp). Stage 7's units alternate between the
  references, and the driver's period means are taken back through its static transfer. The result is
  0.675 at tt, the model SFDR 54.3 dBc and its circuit distortion 54.1 dBc (model_fit at tt,
  build/signoff/lead_model_fit, 2026-12-23).

## The clocked model missed a bit a half period early
- Symptom: with the logic fault on a copy (bit 3 delayed three half periods instead of four), the first
  testbench of the register around the clocked model gave 0 failures in 1999 words.
- Cause: each stage read its bit at the edge in the middle of the register's window. The faulty bit
  changes exactly at that edge, and the model still read the old value.
- Fix: each stage reads its bit a quarter period into its window and again a quarter period into the
  window's second half, and a bit that moved between the two reads voids its word. The fault now gives
  973 failures and the correct register none.

## No operating point at ss_cold after the timing cells were drawn from gates
- Symptom: in the CI run of commit 8fc2ebb, the sfdr and settle runs at ss_cold gave no value. The sfdr run
  failed every gmin and source step and then the transient operating point ("singular matrix" at the clock
  generator's rppd, then at RSTN), and the settle run stopped at 300 ns with "timestep too small" at CLK.
- Cause: the solver's ordering. The gate-cell netlists are the old flat ones device for device (Netgen),
  but their nodes come in another order. With KLU the old netlist converged at the first gmin step and the
  new one not at all. With Sparse 1.3 both converge, and a nodeset on the clock generator's latches did not
  help under KLU.
- Fix: the whole-DAC benches solve with Sparse 1.3 (benches/include/options.spice). With it a copy of the sfdr
  run at ss_cold found its operating point, and a copy of the settle run ran to its end. The static bench, which has no latches, keeps
  KLU.

## The spurs beside the tone at ss_hot
- Symptom: at ss_hot the sfdr run's largest spurs are at bins 30 and 32, beside the tone, with the image at
  -53.8 dBc and SNDR 41.7 dB, against -70 dBc and 48 dB at the other corners (CI run of commit 8fc2ebb).
- Cause: start-up inside the record. Fitted against an ideal DAC with the recursion, window by window, the
  gain is 3 % high in words 16-23 and 1.2 % in words 24-31 and settles with a time constant of about 8
  words. The record starts at word 18. At tt the gain is settled by word 16.
- Fix: not in the bench yet. A copy with a lead-in of 42 words instead of 18 gives 54.2 dBc, SNDR 48.0 dB
  and image -69.6 dBc at ss_hot (run build/signoff/leadin_sshot, 2026-12-23). It adds 24 words (16 %) to
  each sfdr run, against a CI budget that is already over.

## Whole-DAC runs too long for CI
- Symptom: the clean-clone CI run of commit 4ee0ebc took 139 minutes on 8 cores and 934 core-minutes, and
  CI stopped at its 120-minute limit. The settle run at ff_hot stopped at 307 ns with 'timestep too small'
  at the D0 pin's source.
- Cause: the deskew register's gate netlist is 1,172 of the whole DAC's 2,989 transistors and more than
  half of each run's time (tt, 15 words: 265 s with it, 102 s with its outputs taken straight from the pins).
  In the static bench, bits computed from the time through nested functions took a third of the run.
- Fix: the whole-DAC benches other than the tt sfdr run use a behavioural view of the register
  (spice/deskew_beh.spice), which gives the gate netlist's bits at tt in tests/test_deskew_views.py. The
  settle run at ff_hot now runs to its end (0.127 LSB, `signoff sim` at ff_hot, 2026-12-24). The static
  bits read code nodes. The sfdr bench did not take the view until the next entry's fix.

## The sfdr bench never took the behavioural register
- Symptom: in the clean-clone CI run of commit c4c0716 the sfdr runs outside tt took 27-40 minutes, near
  the 42 minutes of the tt run on gate cells, and the ss_hot figure had not moved from the gate netlist's.
- Cause: ngspice keeps the first of two subcircuits of one name and ignores the second, even when it sits
  in a false .if branch (a small deck with a 1 kohm and a 2 kohm view printed the 1 kohm current under the
  false branch, and the warning "redefinition of .subckt"). The deck chose the view by .if around the
  two includes, so every run got the gate netlist.
- Fix: the behavioural register is its own subcircuit (jujcap_deskew_beh) under a bench top of its own
  (jujcap_dac_beh, benches/include/dac_beh.spice), and the sfdr deck chooses the instance by .if. A
  12-word copy of the ss_hot run took 106 s against 180 s, and the run itself 19.5 minutes with
  50.41 dBc, against 50.16 dBc on gate cells (`signoff sim` at ss_hot, 2026-12-24, two runs beside it).
  The view's registers now take their clock and reset as logic levels found once for the view, so that
  each register evaluates two smooth steps, not eight.

## Two threads for each whole-DAC run
- Symptom: a 12-word copy of the sfdr run at ss_hot used 258 s of processor time in 134 s.
- Cause: the whole-DAC decks did not set num_threads, and ngspice then loads the devices on two threads.
  Alone, the second thread saved a quarter of the time; in CI, with eight runs side by side, it takes a
  core that another run needed, and the thread itself costs about 40 % more processor time.
- Fix: every deck sets num_threads=1. The same copy took 180 s on one thread.

## Settle at ss_hot over its limit with the behavioural register
- Symptom: the settle row read 0.507 LSB at ss_hot against 0.5 in the clean-clone CI run of commit
  c4c0716 (0.451 LSB before, with the register on gate cells).
- Cause: not the last stage's settling. The error fell word by word, 0.51, 0.46, 0.24 and 0.18 LSB, over
  the first four compared output periods, which all hold code 0 since the start: the references moving
  from the bench's operating point to their level under the array's switching load. Why the behavioural
  register made that move larger was not checked; its start-up state differs from the gate netlist's.
- Fix: 20 words of code 0 lead the pattern in each half instead of 12, so that the compared words and the
  held levels that scale them come after that move; each run is 17 % longer. At ss_hot the row reads
  0.217 LSB at a code step (`signoff sim` at ss_hot, 2026-12-24), and the first compared words 0.10 LSB.

## The model fit left CI with its row
- Symptom: the clean-clone CI run of commit 56e01be ran no model_fit bench, whose parameters at each corner
  feed the datasheet's model table.
- Cause: signoff runs a bench only for a row that reads it, and the row model_share_error had moved to the
  new capacitance bench model_caps.
- Fix: model_share_error reads model_fit again, and a row of its own, model_share_caps, reads model_caps
  for the planted unit-size fault (CI run of commit 5d1e3b9: model_fit at all four corners, the three
  faults in 58 s).

## A block's power missing from the datasheet's power table
- Symptom: `make tables` on the CI run of commit 5d1e3b9 wrote "no value" for bias_currents, whose run at
  tt printed power_analog_mw = 4.75.
- Cause: python/datasheet_tables.py looked for the folder tt_fclk_250000000.0, and a bench whose rows set
  no clock rate has a folder named by the corner alone.
- Fix: it falls back to the corner's name.
