# Design review table

One row per finding of the plan's design review (Design review of the plan, findings R1-R9 and, after the first
cut, R10-R16) and per case (S1-S4) of the second review of the plan (cases 1-4): the bench or run that shows it,
its figure, and whether it is met.
Figures are from `signoff sim` runs of 2026-12-21 to 2026-12-23 unless a row names another run; rows before the
array was drawn (R1-R9, S1-S4 in their first figures) are on the schematic netlists; "CI" without a commit means the CI run of commit 49d0653
(2026-12-22), the first cut's.

| # | Finding | Bench / run | Figure | Status |
|---|---|---|---|---|
| R1 | DNL sensitivity at 127/128 is -496 e | benches/blocks/share_ratio.sp (a - 1/2 of every stage pair, both weights, P and N), on the extracted array in signoff/array.toml; benches/static.sp, 8 mismatch samples a corner on the extracted array (runs build/w/lead/static_ffhot_c2 and static_3c_c2 of 2026-12-23, commit 0cc6d76's layout) | share ratio, extracted: 157 ppm tt, 133 ss_cold, 180 ss_hot, 395 ppm ff_hot (budget 100); on the schematic 161 ppm tt, 348 ff_hot, from the tops' voltage-dependent capacitance (half the reference span halves it). Static, extracted: DNL at most 0.351 (tt), 0.269 (ss_cold), 0.281 (ss_hot) and 0.484 LSB (ff_hot); INL at most 0.274 LSB (ff_hot) | DNL met at every corner; the share-ratio budget rows open (array_share_ratio, array_share_ratio_m1 pending) |
| R2 | Stage 7's one-quarter precharge did not settle | benches/blocks/msb_pc.sp at all corners (ss with worst-case caps); static at ss_cold with stage 7's precharge 1 ns longer | residue 28.5 ppm tt, 0.06 ss_cold, 6.5 ss_hot, 12.4 ppm ff_hot (budget 100 ppm = 0.05 LSB); stretched static: DNL 127/128 0.046 against 0.048 LSB | met |
| R3 | Reference levels followed the follower's Vgs | benches/blocks/refbuf_tran.sp at all corners (redesigned buffer: PMOS shunt, cascoded follower and replica); benches/review/held_codes.sp (signoff/review.toml), whole DAC on the schematic at ss_cold and ff_hot, 0x00 for 30 words, then 0x55, 0xAA, 0xFF and 0x00 for 14 words each, VRT - VRB over the last four periods of each hold (runs build/w/lead/held_*, 2026-12-22) | offsets -3.7 to +3.2 mV (budget +-5), every device saturated (least margin 0.016 V); held codes: spread 0.68 mV (ss_cold) and 0.42 mV (ff_hot) against 0.17 mV, but monotonic in time: the 0xFF hold and the final 0x00 hold differ by 0.015 and 0.001 mV, so the spread is the references still settling 120-330 ns after power-up, not the code | met for the code; the slow settling was the buffers' integrator (CZ), mended on 2026-12-23 (see R5) |
| R4 | Driver headroom against Cout | benches/blocks/driver_hd.sp at all corners, 2 pF per side and 1 kohm across, full-scale 60.5 MHz | least tail Vsd 0.147 V (ss_cold) (rule 0.12): met; HD3 -48.3 tt, -48.3 ss_cold, -48.4 ss_hot, -45.8 dBc ff_hot (budget -55): missed; HD2 below -109 dBc; Cin 78.6-84.3 fF (budget 80); gain 0.81-0.93 | open: HD3 and Cin (rows driver_hd3, driver_cin pending) |
| R5 | The settle bench would have measured the recursion | benches/settle.sp: one transient, the same word sequence first at fclk/2 and then at fclk, array output at the end of stage 7's phase, word against word, each half in its own endpoint scale. The check: benches/review/settle_stretch.patch on a copy gives stage 7's buffer its own phases, its precharge starting 1 ns into H1/H3 (0.94 ns longer after eq, 2.38 against 1.44 ns) and taken from its output phase, every other stage unchanged, read by python/post_settle_stretch.py; benches/review/settle_stretch.sp holds CLK high 1 ns longer instead (runs build/w/r5/settle_tt, pc_tt, stretch_tt of 2026-12-23 at tt, extracted array, before the reference buffers' change) | unstretched 0.549 LSB; stage 7's precharge stretched 0.5625 LSB (+0.013, within 0.1), word by word within 0.03 LSB; CLK high 1 ns longer 0.342 LSB, but that lengthens every stage's precharge and the period. A copy with ideal references gave 0.13 LSB at tt (2026-12-22): the settle error was the reference buffers' recovery, not stage 7's settling. With the buffers' faster loop (2026-12-23): settle 0.069 (tt), 0.067 (ss_cold), 0.451 (ss_hot), 0.084 LSB (ff_hot) (run build/w/lead/verify_c3, extracted array) | the check is met at tt (the only corner run); row settle met |
| R6 | One sample a period could not see A/B skew | benches/sfdr.sp takes each point as the mean over one period from the hand-over; tests/test_posts.py plants a 100 ps path-B delay in behavioural waveforms; benches/review/path_b_skew.patch on a copy puts a resistor in series with stage 7's path-B output-switch drive; sfdr at tt on the schematic with the register on transistors, each patched run paired with an unpatched copy (2026-12-22 with 1.2 kohm; 2026-12-23 with 4.8 kohm, copies of commit 9706ec3, 45 minutes each) | 1.2 kohm: image at fs/2 - fin -61.9 dBc against -64.9 unpatched (about 5 ps added). 4.8 kohm: image -50.6 dBc against -62.8 unpatched, the largest spur (SFDR 55.3 to 50.6 dBc); by 0.69 d/T that is 17 ps of skew against 4 ps, close to the -49 dBc expected for 20 ps. Unpatched: SFDR 55.3 dBc, HD3 -55.3 dBc, circuit distortion 54.6 dBc, recursion a 0.676, power 6.17 mW | met: the bench sees the skew |
| R7 | The PMOS cancels no channel charge | benches/blocks/sw_residue.sp, V stepped 0.10-0.27 V, all corners | share switch: 0.15-48 ppm/V (budget 200 ppm/V), kink 1.5 uV at ff_hot: met. Output switch: 3223-4170 ppm/V, kink up to 28 uV: missed; its linear part acts as a gain of the output recursion (about +0.1%), not a per-stage gain | open for the output switch (row array_out_slope pending) |
| R8 | Latency by threshold crossing is ambiguous | benches/latency.sp: lag of the peak of the code/output-step cross-correlation, then each event's own lag, judged by its output step less the step two periods before (same two paths) | CI of 4897a6b: latency_cycles 6 and spread_cycles 0 at every corner, no weak event (the first CI run, 49d0653, read 1 at ss_hot, where the first one-LSB pulse showed 0.58 LSB one period early from a reference kick); tests/test_posts.py: a fixed-latency behavioural DAC gives 0 (also with a path offset that drifts), one bit a word late gives 1 or more | met |
| R9 | CI time was not budgeted | CI's log: the time of each simulation (python/bench_times.py) and of the whole run | CI of commit 49d0653 on a clean clone: 74 minutes on 8 cores. Minutes of one core: sfdr 244 (35-37 a run at 250 MS/s, 22-30 at 400), static 117 (3.5-3.8 a sample), latency 55, settle 47 (11-13 a corner with both rates in one transient and the register in d_cosim; 27 with the register on transistors), swing 18, block benches 11 | met (budget 90 minutes) |
| S1 | The static bench averaged paths A and B | python/measure.py linearity(): A and B kept apart, DNL in the pairings A-A, B-B, A-B, B-A, INL of both paths against one endpoint line; tests/test_measure.py and tests/test_posts.py plant +-0.7 LSB path offsets (mean would be perfect) and a -0.9 LSB step on one path | planted offsets give DNL 1.4 LSB and a negative least step; the step shows in full | fixed |
| S2 | Setup and hold of D are promised against CLK but the flow knows only CKD | benches/include/dpins.spice drives every D pin valid only from tsu before to th after each rising CLK edge at the pin (complement outside), tsu = th = 0.6 ns, in every whole-DAC bench; CLK to CKD measured 97 ps (ff_hot) to 193 ps (ss_hot) by timing_phases (runs of 2026-12-22) | the flow (and its setup and hold at CKD) is not built yet; the pin-level figures will be the flow's plus these delays | partly built: the benches drive D at the pin window; the flow's figures are pending |
| S3 | The sfdr bench was not told to use the extracted array | benches/sfdr.sp instantiates the top with the array listed as cells of signoff/jujcap.toml; once the array's layout key is given, signoff simulates its extracted netlist in every bench | the array is not drawn yet: every figure is on the schematic (pending: drawn array) | not built yet (listed) |
| S4 | A bit that arrives one word late passes the latency row | benches/latency.sp pulses every bit alone for one word on a base of 0, once on each path, and steps full scale both ways on both paths; the post-script takes each event's own lag; tests/test_posts.py plants bit 0, 3 and 7 one word late | planted late bits give spread_cycles 1 or more. CI: no event unseen at any corner (latency_events_seen 0); every event at lag 6 but the first one-LSB pulse at ss_hot (R8) | fixed |
| R10 | The precharge load depended on the code | Eq in every stage buffer (EQ = the first part of QP, an rppd delay), eq switches in the array; benches/blocks/refbuf_tran.sp with the ideal array load and eq, codes 0x00, 0x55, 0xAA, 0xFF, at all corners (runs build/w/analog/rt_*, 2026-12-22) | code-dependent part of VRT - VRB at the end of every precharge 0.054-0.081 LSB (budget 0.1); error at the end of precharge 0.03-0.07 LSB (was 0.24-0.88). Whole DAC at tt (build/w/lead, 2026-12-22): settle 0.54 LSB (was 1.06), latency spread 0. Clean-clone CI run of commit add095f, not finished in the session (extracted array): settle 1.82 LSB at ss_hot, 0.75 LSB at ff_hot; sfdr 51.95 dBc at ss_hot and 51.88 dBc at ff_hot; ss_cold void (operating point, fixed after the run) | met on the block bench; settle open (pending): the references' slow settling after a load step |
| R11 | Eq takes part of stage 7's only precharge quarter | benches/blocks/msb_pc.sp: stage 7's own stage buffer drives a unit pair with eq in the least quarter (1.78 ns), residue against a quarter 1 ns longer, all corners with worst-case rppd and caps at ss; row timing_pc7 on jj_timing | residue 22 (tt), 69 (ss_cold), 81 (ss_hot), 57 ppm (ff_hot), budget 100, after pcL was doubled in every unit (251 ppm at ss_hot with one pcL gate) and stage 7 got a shorter eq; window 1.14-1.46 ns; eq residual 0.4-1.3 % (budget 10 %) | met |
| R12 | Odd and even stages see different reference levels; the two-rate settle read a rate-dependent gain as settling | refbuf_tran: VRT - VRB at the end of each of the four quarters (dv_quarter_lsb); benches/settle.sp reads each half in its own scale (held 0x00 and 0xFF of that half); tests/test_posts.py plants a 0.5 % lower full scale at fclk | quarter spread 0.83-1.02 LSB against 0.05: 5, 3, 5, 3 precharges start per quarter on a 60 pF decap whose buffer is slow against a quarter; the planted gain reads below 0.05 LSB | open for the quarter spread (pending); the settle reading is built |
| R13 | A step bench under a switching load measured the ripple | benches/stability.sp: both buffers with the ideal array load and eq, run twice with and without a 2 mV step at each pin, overshoot on the difference; tests/cases/refbuf_ring.patch cuts the compensation capacitor | overshoot 3.8-5.0 % at the four corners with the faster loop of 2026-12-23 (0.03-0.15 % before; runs build/w/refbuf/st2), ripple printed apart; the planted ringing copy (CZ about 10 fF) reads 23-41 % and is a fault of the sign-off | met |
| R14 | The CI budget did not close | CI's log (python/bench_times.py prints every run, the total core-minutes and the longest run); the static ramp at two words per code read through the fitted recursion; the register on transistors only in the tt sfdr run; KLU; a shorter lead-in; the share ratio judged once, in the array's configuration | CI of commit 4897a6b on a clean clone (2026-12-23): 597 core-minutes (sfdr 204, static 194, settle 78, latency 75, swing 27, block benches 19), 91 minutes on 8 cores; longest run 44.7 minutes (sfdr at tt, register on transistors); budget 300 core-minutes and 30 minutes | open (pending row ci_budget) |
| R15 | The eq wires of the two paths differed with four rows | layout/jj_array.tcl: P above N mirrored about the eq line, A and B of a stage side by side, VSS shapes on Metal1 to Metal5 between the tops; benches/blocks/array_share.sp and share_ratio.sp on the extracted array (signoff/array.toml; runs build/w/layout/cut2 of 2026-12-23) | top capacitance 352.3 fF, equal within 0.012 fF over all 36 tops, A against B within 0.008 fF; top-to-top coupling 0.017 fF between share partners and 0.029 fF to the next column (1.5 fF in the first drawing); share error 157 ppm at tt against 161 on the schematic | met for A against B; the share-ratio budget open (pending) |
| R16 | The reset claims did not hold | rtl/jujcap_deskew.sv: a synchronous reset loads 0x80 into every register, the falling-edge ones included; tb/deskew_reset_tb.sv holds rst_n low from power-up with din unknown, then asserts it twice among random words, and checks every 0.25 ns from one period after the first fall that no output bit is unknown and that the output is 0x80 once rst_n has been low a whole period; run on the RTL and on the gate netlist by the rtl bench | `signoff sim signoff/jujcap.toml rtl` of 2026-12-23: 0 failures in 6,464 checks on each view | met |
| R17 | The datasheet's power-up time, reference pin current and IBIAS level were false | xschem/refbuf.sch's currents; no power-up run | each reference pin sources 15 + 20 uA | datasheet corrected; no start-up time given |

## Crossings

The block benches were run once outside CI at five corners beyond the specification's four, from
signoff/crossings.toml: `signoff sim signoff/crossings.toml timing_phases msb_pc sw_ron driver_hd refbuf_tran
bias_currents --corner ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_cold_rcbest,ff_hot_rcworst` (run build/w/crossings of
2026-12-23, commit 9706ec3, schematic netlists, 8 minutes on 3 cores); the reference buffer's rows are from
the same benches on its faster loop (refbuf_tran and stability, run build/w/refbuf/cross). The rc corners take the opposite resistor
and capacitor corners to the transistors. Every block works at every crossing: the clock generator and the stage
buffers make every bit (bit_errors 0) and keep their gaps, quarters, eq and non-overlap rows.

| Block | Row (budget) | ss_cold_hv | ff_hot_lv | ff_cold_lv | ss_cold_rcbest | ff_hot_rcworst | Verdict |
|---|---|---|---|---|---|---|---|
| timing | gap_min (80 ps) | 151 | 114 | 137 | 181 | 122 | met |
| timing | pc7 window (1.1 ns) | 1.45 | 1.44 | 1.43 | 1.19 | 1.55 | met |
| timing | eq gap (50 ps) | 83 | 97 | 99 | 148 | 68 | met |
| timing | edge (100 ps) | 54 | 72 | 61 | 82 | 55 | met |
| timing | power (2 mW) | 2.15 | 1.58 | 1.49 | 1.42 | 2.46 | over at both 1.32 V crossings (listed) |
| array | share Ron (1.3 kohm) | 0.32 | 0.53 | 0.51 | 0.81 | 0.34 | met |
| array | stage 7 pc residue (100 ppm) | 5.9 | 70.7 | 11.6 | 20.9 | 5.3 | met |
| array | eq residual (10 %) | 0.23 | 1.20 | 0.59 | 0.46 | 1.45 | met |
| refbuf | offsets (5 mV) | -1.6 / 0.06 | -0.27 / 2.4 | -1.8 / 0.23 | -3.1 / -0.71 | 0.84 / 3.2 | met |
| refbuf | least saturation margin (0 V) | 0.038 | 0.021 | 0.031 | 0.026 | 0.022 | met |
| refbuf | code-dependent dV (0.1 LSB) | 0.084 | 0.075 | 0.103 | 0.105 | 0.058 | over at ff_cold_lv and ss_cold_rcbest (listed) |
| refbuf | quarter spread (0.05 LSB) | 0.89 | 1.01 | 1.08 | 1.08 | 0.83 | missed, as at the four corners (pending) |
| refbuf | stability overshoot (10 %) | 4.4 | 5.1 | 6.9 | 6.2 | 3.7 | met |
| driver | HD3 (-55 dBc) | -49.7 | -45.1 | -46.8 | -47.2 | -43.4 | missed, as at the four corners (pending) |
| driver | gain (0.83-1.0) | 0.970 | 0.831 | 0.937 | 0.920 | 0.859 | met |
| driver | input capacitance (80 fF) | 81.9 | 85.1 | 88.1 | 82.2 | 85.8 | missed, as at the four corners (pending) |
| bias | currents (0.9-1.1 of target) | 1.01-1.06 | 1.03-1.06 | 1.00-1.06 | 0.93-1.02 | 1.05-1.09 | met |

Two budgets are missed only at crossings. The clock generator and stage buffers draw 2.15-2.46 mW at 1.32 V
(their budget is 2 mW at 1.2 V; the power limit of the specification applies at tt). The code-dependent part
of VRT - VRB reaches 0.103-0.105 LSB at ff_cold_lv and ss_cold_rcbest since the buffers' loop was made faster
(0.134 LSB at ff_hot_rcworst before); it stays below 0.1 LSB at the four corners of the specification.

## Pin timing

The pin table of the plan adds the clock generator's least CLK-to-CKD delay against hold and the greatest
against setup. The datasheet pairs them the other way: a later CKD edge samples D later, which eases setup
and tightens hold, so the least delay binds setup and the greatest binds hold.

## Timing cells drawn from gates

The clock generator and the three stage buffers are drawn from six gate cells (gate_inv, gate_nand2,
gate_nor2, gate_aoi22, gate_cinv, gate_tg), each with its sizes as instance parameters. The flattened
netlists of the four cells were compared with those of commit 6be0adf, which the removed schematic writer
had made, by Netgen with each MOS's width, length and finger count in its device type: all four match
uniquely (95, 140, 46 and 144 devices). One sfdr run at tt on each (`signoff sim signoff/jujcap.toml sfdr
--corner tt`, runs build/signoff/before_sfdr_tt and gates_sfdr_tt of 2026-12-23, extracted array) gives the
same figures to every printed digit: SFDR 55.57 dBc, SNDR 48.39 dB, image -69.89 dBc, circuit distortion
54.75 dBc, recursion a 0.6645, power 7.124 mW, 13186 time steps each.
