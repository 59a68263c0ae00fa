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
 D[7:0] --> [deskew]  bit k delayed by its stage's half periods (sg13g2_stdcell)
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
<!-- /results-table -->

The [Jujcap datasheet](docs/datasheet.md) has the pins, timing and plots; the [Design review
table](docs/review.md) has each finding's bench and figure; [Design failures](docs/failures.md) keeps each
design failure met.

![Output spectrum at tt, 250 MS/s (schematic; run named in the plot)](docs/plots/sfdr_tt.png)

## Use

Two commands do everything on a machine with the tools below:

    make sim     # the whole DAC at the typical corner: prints SFDR, power and full-scale swing
    make test    # what CI runs (.ci/run): netlists, logic, pytest, then signoff run on all four corners

The project needs `signoff`, its sign-off command (`signoff run signoff/jujcap.toml`). Its last line is
the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, which CI prints at the end: the rows not met yet, with their best figure
and reason, and the parts of the specification not built yet.

Tools used from the machine: ngspice 45 (with d_cosim and Icarus's libvvp), xschem, Yosys with
read_slang, Icarus Verilog, GNU make, Python 3 with numpy, scipy and pytest (pinned in requirements.txt;
.ci/run installs them in .venv), and the IHP SG13G2 kit under $PDK_ROOT.

## Files

| Folder | What |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols (netlisted by make into build/xschem/) |
| spice/ | the levels above the leaves, hand-written: array, timing, analog, core, top (`jujcap_dac`) |
| rtl/, tb/ | the deskew register (SystemVerilog) and its bench; tb/run_rtl.sh is the `rtl` bench |
| flow/ | Yosys scripts (mapping to sg13g2_stdcell, gate-level flattening for the bench) |
| benches/ | ngspice decks of the locked rows; benches/blocks/ the review findings' block benches |
| python/ | measurements (measure.py) and the benches' post-scripts; leafnet.py and v2spice.py for netlists |
| tests/ | pytest: measurements on planted cases, post-scripts on behavioural waveforms, configuration |
| signoff/ | the sign-off configuration, the locked limits (a copy; not edited here) and the pending list |
| docs/ | datasheet, design review table, failure notes, plots |
