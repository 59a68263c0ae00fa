# Design review table

One row per finding of the plan's design review (Design review of the plan, findings R1-R9) and per case (S1-S4)
of the second review of the plan (cases 1-4): the bench or run that shows it, its figure, and whether it is met.
All figures are on the schematic netlists (no layout yet), from `signoff sim` runs of 2026-12-21 and
2026-12-22 unless a row names another run; "CI" means the `signoff run` named in the README's results
table (build/signoff/jujcap/spec/values.csv of that run).

| # | Finding | Bench / run | Figure | Status |
|---|---|---|---|---|
| R1 | DNL sensitivity at 127/128 is -496 e | benches/blocks/share_ratio.sp (a - 1/2 of every stage pair, both weights, P and N); benches/static.sp with mismatch off at tt and ss_cold, DNL at 63/64, 127/128, 191/192 | largest a-1/2 over pairs (0,1)..(6,7): 91 ppm tt, 90 ss_cold, 78 ss_hot, 196 ppm ff_hot (budget 100); pair (-1,0) 111-345 ppm (weighs bit 0 only, at most 0.0007 LSB). Static, mismatch off: DNL 127/128 0.052 (tt), 0.048 (ss_cold), 0.125 (ff_hot) LSB; 63/64 and 191/192 within 0.03 LSB. CI, 8 mismatch samples a corner: DNL at most 0.40 LSB, INL 0.27 LSB (ff_hot) | open: share ratio misses at ff_hot and for pair (-1,0) (rows array_share_ratio, array_share_ratio_m1 pending) |
| R2 | Stage 7's one-quarter precharge did not settle | benches/blocks/msb_pc.sp at all corners (ss with worst-case caps); static at ss_cold with stage 7's precharge 1 ns longer | residue 28.5 ppm tt, 0.06 ss_cold, 6.5 ss_hot, 12.4 ppm ff_hot (budget 100 ppm = 0.05 LSB); stretched static: DNL 127/128 0.046 against 0.048 LSB | met |
| R3 | Reference levels followed the follower's Vgs | benches/blocks/refbuf_tran.sp at all corners: VRT, VRB against the pins, Vds - Vdsat, recovery at the end of each precharge for 0x00, 0x55, 0xAA, 0xFF with an array-like load | VRT - pin: -6.0 (tt), -4.6, -11.6, -12.7 mV (budget +-5); VRB - pin 1.4-5.7 mV; error at the end of precharge 0.24-0.88 LSB (budget 0.25); VRT-VRB spread 0.16-0.45 mV (budget 0.17); VRB shunt in triode at every corner | open (rows refbuf_* pending; the same recovery sets the settle error of R5 and the latency spread at ss_hot); the whole-DAC check with codes held at ss_cold and ff_hot is not built yet (pending) |
| R4 | Driver headroom against Cout | benches/blocks/driver_hd.sp at all corners, 2 pF per side and 1 kohm across, full-scale 60.5 MHz | least tail Vsd 0.147 V (ss_cold) (rule 0.12): met; HD3 -48.3 tt, -48.3 ss_cold, -48.4 ss_hot, -45.8 dBc ff_hot (budget -55): missed; HD2 below -109 dBc; Cin 78.6-84.3 fF (budget 80); gain 0.81-0.93 | open: HD3 and Cin (rows driver_hd3, driver_cin pending) |
| R5 | The settle bench would have measured the recursion | benches/settle.sp: one transient, the same 38 words first at fclk/2 and then at fclk, array output at the end of stage 7's phase, word against word | CI: settle.error_lsb 1.06 (tt), 1.20 (ss_cold), 1.37 (ss_hot), 0.76 LSB (ff_hot). A copy with ideal references gave 0.13 LSB at tt (2026-12-22): the error is the reference buffers' recovery, not the array's settling | open (row settle pending, with R3); the check with only stage 7's phases stretched is not built yet (pending) |
| R6 | One sample a period could not see A/B skew | benches/sfdr.sp takes each point as the mean over one period from the hand-over; tests/test_posts.py plants a 100 ps path-B delay in behavioural waveforms and sees the image rise above -40 dBc | timing_phases: OUT A/B skew 2.9 (tt), 7.8 (ss_cold), 9.0 (ss_hot), 1.8 ps (ff_hot) in CI (budget 10 ps); the sfdr bench with 20 ps added to path B's drive (a patch on a copy) is not built yet (pending) | measurement met; planted transistor-level case open |
| R7 | The PMOS cancels no channel charge | benches/blocks/sw_residue.sp, V stepped 0.10-0.27 V, all corners | share switch: 0.15-48 ppm/V (budget 200 ppm/V), kink 1.5 uV at ff_hot: met. Output switch: 3223-4170 ppm/V, kink up to 28 uV: missed; its linear part acts as a gain of the output recursion (about +0.1%), not a per-stage gain | open for the output switch (row array_out_slope pending) |
| R8 | Latency by threshold crossing is ambiguous | benches/latency.sp: lag of the peak of the code/output-step cross-correlation, then each event's own lag, judged by its output step less the step two periods before (same two paths) | CI: latency_cycles 6 at every corner; spread_cycles 0 at tt, ss_cold and ff_hot, 1 at ss_hot, where the first one-LSB pulse shows 0.58 LSB one period early (a reference kick, R3); tests/test_posts.py: a fixed-latency behavioural DAC gives 0 (also with a path offset that drifts), one bit a word late gives 1 or more | open at ss_hot (row latency pending) |
| R9 | CI time was not budgeted | CI's log: the time of each simulation (python/bench_times.py) and of the whole run | CI of commit 49d0653 on a clean clone: 74 minutes on 8 cores. Minutes of one core: sfdr 244 (35-37 a run at 250 MS/s, 22-30 at 400), static 117 (3.5-3.8 a sample), latency 55, settle 47 (11-13 a corner with both rates in one transient and the register in d_cosim; 27 with the register on transistors), swing 18, block benches 11 | met (budget 90 minutes) |
| S1 | The static bench averaged paths A and B | python/measure.py linearity(): A and B kept apart, DNL in the pairings A-A, B-B, A-B, B-A, INL of both paths against one endpoint line; tests/test_measure.py and tests/test_posts.py plant +-0.7 LSB path offsets (mean would be perfect) and a -0.9 LSB step on one path | planted offsets give DNL 1.4 LSB and a negative least step; the step shows in full | fixed |
| S2 | Setup and hold of D are promised against CLK but the flow knows only CKD | benches/include/dpins.spice drives every D pin valid only from tsu before to th after each rising CLK edge at the pin (complement outside), tsu = th = 0.6 ns, in every whole-DAC bench; CLK to CKD measured 97 ps (ff_hot) to 193 ps (ss_hot) by timing_phases (runs of 2026-12-22) | the flow (and its setup and hold at CKD) is not built yet; the pin-level figures will be the flow's plus these delays | partly built: the benches drive D at the pin window; the flow's figures are pending |
| S3 | The sfdr bench was not told to use the extracted array | benches/sfdr.sp instantiates the top with the array listed as cells of signoff/jujcap.toml; once the array's layout key is given, signoff simulates its extracted netlist in every bench | the array is not drawn yet: every figure is on the schematic (pending: drawn array) | not built yet (listed) |
| S4 | A bit that arrives one word late passes the latency row | benches/latency.sp pulses every bit alone for one word on a base of 0, once on each path, and steps full scale both ways on both paths; the post-script takes each event's own lag; tests/test_posts.py plants bit 0, 3 and 7 one word late | planted late bits give spread_cycles 1 or more. CI: no event unseen at any corner (latency_events_seen 0); every event at lag 6 but the first one-LSB pulse at ss_hot (R8) | fixed |
