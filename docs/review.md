# Design review table

One row per finding of the plan's design review (Design review of the plan, findings R1-R9) and per case
of the second review (issue 4, cases 1-4): the bench or run that shows it, its figure, and whether it is met.
All figures are on the schematic netlists (no layout yet), from `signoff sim` runs of 2026-12-21 unless a
row names another run; "CI" means the `signoff run` of the commit that carries this table
(build/signoff/jujcap/spec/values.csv of that run; the README's results table copies it).

| # | Finding | Bench / run | Figure | Status |
|---|---|---|---|---|
| R1 | DNL sensitivity at 127/128 is -496 e | benches/blocks/share_ratio.sp (a - 1/2 of every stage pair, both weights, P and N); benches/static.sp with mismatch off at tt and ss_cold, DNL at 63/64, 127/128, 191/192 | largest a-1/2 over pairs (0,1)..(6,7): 91 ppm tt, 90 ss_cold, 78 ss_hot, 196 ppm ff_hot (budget 100); pair (-1,0) 111-345 ppm (weighs bit 0 only, at most 0.0007 LSB). Static, mismatch off: DNL 127/128 0.052 (tt), 0.048 (ss_cold), 0.125 (ff_hot) LSB; 63/64 and 191/192 within 0.03 LSB | open: share ratio misses at ff_hot and for pair (-1,0) (rows array_share_ratio, array_share_ratio_m1 pending) |
| R2 | Stage 7's one-quarter precharge did not settle | benches/blocks/msb_pc.sp at all corners (ss with worst-case caps); static at ss_cold with stage 7's precharge 1 ns longer | residue 28.5 ppm tt, 0.06 ss_cold, 6.5 ss_hot, 12.4 ppm ff_hot (budget 100 ppm = 0.05 LSB); stretched static: DNL 127/128 0.046 against 0.048 LSB | met |
| R3 | Reference levels followed the follower's Vgs | benches/blocks/refbuf_tran.sp at all corners: VRT, VRB against the pins, Vds - Vdsat, recovery at the end of each precharge for 0x00, 0x55, 0xAA, 0xFF with an array-like load | VRT - pin: -6.0 (tt), -4.6, -11.6, -12.7 mV (budget +-5); VRB - pin 1.4-5.7 mV; error at the end of precharge 0.24-0.88 LSB (budget 0.25); VRT-VRB spread 0.16-0.45 mV (budget 0.17); VRB shunt in triode at every corner | open (rows refbuf_* pending); the whole-DAC check with codes held at ss_cold and ff_hot is not built yet (pending) |
| R4 | Driver headroom against Cout | benches/blocks/driver_hd.sp at all corners, 2 pF per side and 1 kohm across, full-scale 60.5 MHz | least tail Vsd 0.147 V (ss_cold) (rule 0.12): met; HD3 -48.3 tt, -48.3 ss_cold, -48.4 ss_hot, -45.8 dBc ff_hot (budget -55): missed; HD2 below -109 dBc; Cin 78.6-84.3 fF (budget 80); gain 0.81-0.93 | open: HD3 and Cin (rows driver_hd3, driver_cin pending) |
| R5 | The settle bench would have measured the recursion | benches/settle.sp: the same step sequence at fclk and at fclk/2, array output at the end of stage 7's phase | CI: settle.error_lsb at four corners | see CI; the check with only stage 7's phases stretched is not built yet (pending) |
| R6 | One sample a period could not see A/B skew | benches/sfdr.sp takes each point as the mean over one period from the hand-over; tests/test_posts.py plants a 100 ps path-B delay in behavioural waveforms and sees the image rise above -40 dBc | timing_phases: OUT A/B skew 0.12-0.38 ps (budget 10 ps); the sfdr bench with 20 ps added to path B's drive (a patch on a copy) is not built yet (pending) | measurement met; planted transistor-level case open |
| R7 | The PMOS cancels no channel charge | benches/blocks/sw_residue.sp, V stepped 0.10-0.27 V, all corners | share switch: 0.15-48 ppm/V (budget 200 ppm/V), kink 1.5 uV at ff_hot: met. Output switch: 3223-4170 ppm/V, kink up to 28 uV: missed; its linear part acts as a gain of the output recursion (about +0.1%), not a per-stage gain | open for the output switch (row array_out_slope pending) |
| R8 | Latency by threshold crossing is ambiguous | benches/latency.sp: lag of the peak of the code/output-step cross-correlation, then each event's own lag | CI: latency.spread_cycles at four corners; tests/test_posts.py: a fixed-latency behavioural DAC gives 0, one bit a word late gives 1 or more | see CI |
| R9 | CI time was not budgeted | CI's log: the time of each bench and of the whole run | static at tt 10 min with gear/1e-4, 6.4 min with trap/1e-3 (benches/include/options.spice); whole DAC at tt 2.7 s/ns (24 ns run) with trap/1e-3; see CI for the whole run | see CI |
| I4.1 | The static bench averaged paths A and B | python/measure.py linearity(): A and B kept apart, DNL in the pairings A-A, B-B, A-B, B-A, INL of both paths against one endpoint line; tests/test_measure.py and tests/test_posts.py plant +-0.7 LSB path offsets (mean would be perfect) and a -0.9 LSB step on one path | planted offsets give DNL 1.4 LSB and a negative least step; the step shows in full | fixed |
| I4.2 | Setup and hold of D are promised against CLK but the flow knows only CKD | benches/include/dpins.spice drives every D pin valid only from tsu before to th after each rising CLK edge at the pin (complement outside), tsu = th = 0.6 ns, in every whole-DAC bench; CLK to CKD measured 97 ps (ff_hot) to 193 ps (ss_hot) by timing_phases (runs of 2026-12-22) | the flow (and its setup and hold at CKD) is not built yet; the pin-level figures will be the flow's plus these delays | partly built: the benches drive D at the pin window; the flow's figures are pending |
| I4.3 | The sfdr bench was not told to use the extracted array | benches/sfdr.sp instantiates the top with the array listed as cells of signoff/jujcap.toml; once the array's layout key is given, signoff simulates its extracted netlist in every bench | the array is not drawn yet: every figure is on the schematic (pending: drawn array) | not built yet (listed) |
| I4.4 | A bit that arrives one word late passes the latency row | benches/latency.sp pulses every bit alone for one word on each path, up on a base of 0 and down on a base of 255, and the post-script takes each event's own lag; tests/test_posts.py plants bit 0, 3 and 7 one word late | planted late bits give spread_cycles 1 or more; see CI for the transistor figure | fixed |
