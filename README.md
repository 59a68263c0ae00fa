# Jujcap

Jujcap is an 8-bit, 250 MS/s differential switched-capacitor pipeline DAC in IHP SG13G2: the transmit DAC
of an industrial and automotive sensor-link transceiver. It takes an 8-bit offset-binary word on every
rising clock edge and drives 300 mVpp differential full scale into the next stage (2 pF per side, 1 kohm
across), from one supply of 1.08-1.32 V over -40 to 125 C. Its main figure is SFDR at the worst corner
after extraction.

The capacitor array is a pipeline of identical stages, each with two equal MIM units per side used in
ping-pong: while one unit of a stage is precharged to the top or bottom reference by its bit, the other
shares its charge first with the previous stage and then with the next, LSB first, so that one word leaves
every clock period and the last stage holds `VRB + (VRT - VRB) code / 256`.

```
 D[7:0], RSTN --> [deskew]  bit k delayed by its stage's half periods (sg13g2_stdcell)
             | D0..D7 (one line per stage)
 CLK -50R-> [clkgen]--Q0..Q3, H0..H3 (quarter and bridged phases of 2T)--+
             | CKD (logic clock)                                        |
             v                                                          v
          [stagebuf x9: stage -1..7] -- SN, PH, PL (+bars) per path A/B --> [array]
 VREFT -> [refbuf T] --VRT (+decap)-------------------------------------> [array]
 VREFB -> [refbuf B] --VRB (+decap)-------------------------------------> [array]
 IBIAS -> [bias] -> tails of driver, refbufs              array AOUTP/AOUTN
                                                                 |
                                                    [driver] <---+
                                                       |--> OUTP/OUTN: 2 pF per side, 1 kohm across
```

## Results

<!-- results-table -->
From the CI run, `make test` on a clean clone of commit 5d1e3b9 (2026-12-24, 86 minutes on 8 cores): build/signoff/jujcap/spec/values.csv of that run, generated into this table by
python/results_table.py. Netlist: as signoff reports it. Every bench that contains the array
simulates its extracted netlist (capacitance only); the column "From" says whether a figure
is the model's, or a simulation of the extracted array and of schematics.

| Row | What | Limit | tt | Worst (where) | From | Status |
|---|---|---|---|---|---|---|
| dnl | DNL, largest \|DNL\| of the static ramp, array alone, untrimmed | at most 0.5 LSB | 0.351 | 0.484 (ff_hot 250 MS/s sample 5) | extracted (array alone) | met |
| inl | INL, largest \|INL\| of the static ramp, array alone, untrimmed | at most 1 LSB | 0.183 | 0.274 (ff_hot 250 MS/s sample 5) | extracted (array alone) | met |
| sfdr | SFDR, whole DAC, 128-point coherent tone at bin 31, 250 MS/s | at least 42 dBc | 55.7 | 50.4 (ss_hot 250 MS/s) | extracted array, schematic elsewhere | met |
| settle | Last stage settling error at the end of its phase, 250 MS/s | at most 0.5 LSB | 0.255 | 0.359 (ss_cold 250 MS/s) | extracted array, schematic elsewhere | met |
| swing | Full-scale differential swing against 300 mVpp, untrimmed | -1.5 to 1.5 dB | 0.0508 | -0.642 (ff_hot 250 MS/s) | extracted array, schematic elsewhere | met |
| latency | Latency spread over words and ping-pong paths (fixed latency) | at most 0 cycles | 0 | 0 (tt 250 MS/s) | extracted array, schematic elsewhere | met |
| power | Total power while converting the SFDR tone, 250 MS/s | at most 10 mW | 7.12 | 7.12 (tt 250 MS/s) | extracted array, schematic elsewhere | met |
| refbuf_stability | Overshoot of VRT and of VRB for a 2 mV step at each reference pin, with the array's load and decap (stability of the buffers' loops) | at most 10 % | 4.88 | 5.01 (ff_hot 250 MS/s) | schematic | met |
| model_sfdr | \|model SFDR - transistor SFDR\| at the same tone | at most 3 dB | 1.24 | 1.24 (tt 250 MS/s) | model; extracted array | met |
| rtl | Deskew register bench failures | at most 0 failures | 0 | 0 (tt) | RTL and gates | met |
| flow_period | Clock period that the flow constrains the deskew register to | at most 4 ns | 4 | 4 (tt) | routed | met |
| flow_setup | Deskew register setup slack after routing, worst of the slow and fast corners with a 5% derate | at least 0 ns | 0.228 | 0.228 (tt) | routed | met |
| flow_hold | Deskew register hold slack after routing, worst of the slow and fast corners with a 5% derate | at least 0 ns | 0.156 | 0.156 (tt) | routed | met |
| flow_violations | Deskew register DRC, antenna and routing violations | at most 0 violations | 0 | 0 (tt) | routed | met |
| sndr_model | SNDR across the Nyquist band on the model with kT/C noise and capacitor mismatch | at least 46 dB | 45.1 | 45.1 (tt 250 MS/s) | model | missed (stretch) |
| sfdr_400 | SFDR, whole DAC on transistors, 400 MS/s | at least 40 dBc | - | - | - | no value in this run (stretch: a run gave none; see below) |
| static_monotonic | Least step between consecutive codes in any pairing of paths A and B (below 0: not monotonic) | at least 0 LSB | 0.649 | 0.516 (ff_hot 250 MS/s sample 5) | extracted (array alone) | met |
| static_sfdr_mismatch | SFDR of the bin-31 tone built from each sample's path-A and path-B static levels (even words on A) | at least 42 dBc | 55 | 52.2 (ff_hot 250 MS/s sample 7) | extracted (array alone) | met |
| model_share_error | Largest charge-sharing error a - 1/2 of any stage pair in the model's parameters, from the array's capacitances at mid level, against the share-ratio limit | at most 100 ppm | 8.52 | 8.53 (ff_hot 250 MS/s) | model | met |
| model_share_caps | The share error of the row model_share_error from the capacitance deck alone, the short bench that the unit-size fault runs | at most 100 ppm | 8.52 | 8.53 (ff_hot 250 MS/s) | model | met |
| latency_events_seen | Code steps and single-bit pulses whose output step is seen at no lag near the latency | at most 0 events | 0 | 0 (tt 250 MS/s) | extracted array, schematic elsewhere | met |
<!-- /results-table -->

The 400 MS/s stretch row converts at tt and ff_hot only. At ss the clock generator's divide-by-two does
not divide cleanly at a 1.25 ns half period, so the DAC does not convert there. The datasheet's table of
corners has its figures; it is a stretch row, gates nothing, and is on the pending list.

The verdict of that run was SIGNOFF OPEN: everything that failed is on the pending list, so Jujcap is not
signed off.

The [Jujcap datasheet](docs/datasheet.md) has the pins, timing, model figures, power and plots. The [Design
review table](docs/review.md) has each finding's bench and figure, [Model sweeps](docs/sweeps.md) the model
across corners, supplies, tones and mismatch seeds, and [Design failures](docs/failures.md) every design
failure met so far.

![Output spectrum at tt, 250 MS/s (extracted array; run named in the plot)](docs/plots/sfdr_tt.png)

## Use

You need the tools listed below on the machine. Two commands do everything:

    make sim     # the whole DAC at the typical corner: prints SFDR, power and full-scale swing
    make test    # what CI runs (.ci/run): netlists, logic, layout, pytest, then signoff run at all four corners

`make sim` takes about 40 minutes (in the CI run of commit 5d1e3b9 the sfdr run at tt took 35.5 minutes beside other runs, and the swing run 5). `make test` runs the
benches eight at a time, and its log ends with the time of each simulation, the total core-minutes, the
longest run and the pending list. The minutes of one core that each bench took in the run named in the
results table, drawn into this table by python/datasheet_tables.py:

<!-- bench-times -->
| Bench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| static | 32 | 271.6 | 9.5 |
| sfdr | 8 | 152.6 | 35.5 |
| settle | 4 | 59.7 | 16.1 |
| latency | 4 | 48.5 | 12.5 |
| model_fit | 4 | 25.9 | 6.7 |
| model | 1 | 24.7 | 24.7 |
| swing | 4 | 18.9 | 5.2 |
| timing_phases | 4 | 16.4 | 4.4 |
| refbuf_tran | 4 | 6.8 | 1.8 |
| stability | 4 | 1.7 | 0.4 |
| model_caps | 4 | 0.9 | 0.3 |
| flow | 1 | 0.9 | 0.9 |
| sw_residue | 4 | 0.5 | 0.2 |
| msb_pc | 4 | 0.3 | 0.1 |
| driver_hd | 4 | 0.1 | 0.0 |
| rtl | 1 | 0.0 | 0.0 |
| bias_currents | 4 | 0.0 | 0.0 |
| sw_ron | 2 | 0.0 | 0.0 |
| all | 93 | 629.6 | 35.5 |
<!-- /bench-times -->

The CI budget is 300 core-minutes with no simulation over 30 minutes. It is not met (pending row
ci_budget).

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. The project needs `signoff`, its
sign-off command (`signoff run signoff/jujcap.toml`). `SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`, which CI prints at the end. That list holds the rows not met yet,
with their best figure and reason, and the parts of the specification not built yet.

The capacitor array is the drawn block. `make layout` runs layout/jj_array.tcl in Magic and writes
build/layout/jj_array.gds. `signoff run signoff/array.toml` holds the drawn array to DRC, LVS and its own
rows, and `make test` runs it before the DAC's configuration. Every bench that instantiates `jj_array`
simulates its extracted netlist (capacitance only). The other blocks are simulated from their schematics
with the wire-load estimates of the floorplan.

More targets, outside CI:

| Target | What | Time |
|---|---|---|
| `make blocks BLOCK_BENCHES="msb_pc driver_hd"` | block benches at every corner | minutes |
| `make sweeps PLOT_PYTHON=PYTHON` | the model fitted at every corner and both supply ends, run on tones across the band and 200 mismatch seeds; rewrites docs/sweeps.md | about 31 minutes |
| `make plots RUN=FOLDER LABEL=TEXT PYTHON=PYTHON` | the datasheet's plots from a `make test` run folder | seconds |
| `make tables RUN=FOLDER CITE=TEXT` | the results tables of this README and the datasheet from a `make test` run folder | seconds |

PYTHON here is a Python with matplotlib (requirements-docs.txt). The design review's recorded runs live
outside CI in signoff/review.toml (for example `signoff sim signoff/review.toml held_codes --corner ss_cold
--at fclk=2.5e8`). The path-B skew check is benches/review/path_b_skew.patch, which you apply to a copy of
the project before an sfdr run at tt.

Tools used from the machine: ngspice 45, xschem, Magic, Netgen, OpenROAD-flow-scripts ($FLOW_HOME), Yosys
with read_slang, Icarus Verilog, GNU make, Python 3 with numpy, scipy and pytest (pinned in
requirements.txt; .ci/run installs them in .venv), and the IHP SG13G2 kit under $PDK_ROOT.

## Not built

A derivative-superposition driver for 50 ohm loads, which the specification places in a later release.

## Files

| Folder | What |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols, the timing cells drawn from small gate cells (gate_*), netlisted by make into build/xschem/ |
| layout/ | jj_array.tcl, the array's Magic script, and png.py for its picture |
| spice/ | the levels above the leaves, hand-written: array, timing, analog, core, top (`jujcap_dac`) |
| rtl/, tb/ | the deskew register (SystemVerilog), its word bench, its reset test and the bench of the register around the clocked model; tb/run_rtl.sh is the `rtl` bench |
| model/ | the real-number model (equations, per-word and clocked forms), its block decks and its guide |
| flow/ | Yosys scripts (mapping to sg13g2_stdcell, gate-level flattening for the bench) and the register's place-and-route on OpenROAD-flow-scripts; flow/run_flow.sh is the `flow` bench |
| benches/ | ngspice decks of the locked rows; benches/blocks/ the block benches; benches/review/ the review's recorded runs |
| python/ | measurements (measure.py), the benches' post-scripts, the model bench and sweeps, and leafnet.py and v2spice.py for netlists |
| tests/ | pytest: measurements on planted cases, post-scripts on behavioural waveforms, the model, configuration; tests/cases/ holds the project's own test inputs and the planted fault patches |
| signoff/ | the sign-off configuration, the locked limits (a copy, not edited here) and the pending list |
| docs/ | datasheet, design review table, model sweeps, failure notes, plots |
