# coeffshift

coeffshift is the read-side DQ receiver of a DRAM interface on SKY130 at 1.8 V. One lane takes
2 Gb/s single-ended POD-style data with a forwarded 1 GHz differential strobe, equalises it with a
half-rate loop-unrolled one-tap DFE, and delivers 16-bit words at 125 MHz. The tap h1 and the data
level are adapted by log-log LMS, in which data and error are quantised to powers of two, so every
update adds a word with a single set bit and needs no multiplier or shifter.

```
 DQ ──pad──┬─ rx_term (40 Ω to vtt)
           ├─ cal_mux ─ slicer_pair (even: Vref+h1, Vref−h1) ─ dfe_mux ─ deser4 (even) ──┐
           ├─ cal_mux ─ slicer_pair (odd:  Vref+h1, Vref−h1) ─ dfe_mux ─ deser4 (odd)  ──┤ rx_data[7:0]
           └─ cal_mux ─ err_slicers (even: L−off, L, L+off) ─ dfe_mux ×3 ─ deser4 ×3 ───┤ rx_err[11:0]
 DQS_T/C ──pads── rx_term ×2 ── dqs_rx ── dqs_delay ── clk_gen ── clk_even, clk_odd      │ rx_clk 250 MHz
                                             dly_code     └── clk_div (÷4) ───────────────┘
 bias_gen ── unit current to every thr_dac      vcal_gen ── VCAL (calibration reference)
 coeffshift_ctrl (SystemVerilog, 125 MHz) ── codes, cal_en, dly_code; 16-bit words out
```

## 1. Results

The figures below come from one whole `signoff run signoff/coeffshift.toml` on 2026-12-19 (build
folder build/signoff/coeffshift). Every block and the lane are schematics in ngspice with junction
areas and estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout.
The lane ran 192 PRBS7 bits at each corner (32 of warm-up) and compared the 144 that the
deserialisers delivered after the pipeline filled. That proves no low error rate, and ngspice's
devices are silent in transient. Rates from the model are estimates with 1 mV rms noise at the
slicer and 3 ps rms random jitter on its clock.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / ≥ 127 | 0 / 144 | 0 / 144 | 0 / 144 | lane, schematic |
| Inner vertical margin, mV | ≥ 30 at ss_hot | 83.5 | 110.7 | 63.2 | lane, schematic |
| Inner vertical margin predicted, mV | | 89.6 | 113.5 | 90.8 | model |
| Model against lane on the margin, % | ≤ 20 | 7.3 | 2.6 | **43.5 (open)** | lane and model |
| Receive energy, pJ/bit (vtt excluded) | ≤ 10 at tt | 5.14 | 4.49 | 5.65 | lane, schematic |
| clk_even edge against the model's instant, ps | | −3.0 | −4.7 | −1.7 | lane, schematic |
| Error bits off their even bit (DR-1 check) | | 0 | **2 (open)** | **4 (open)** | lane, schematic |
| Channel loss at 1 GHz, dB | 10 to 10.5 | 10.24 | | | channel model |
| h1 range, mV | ≥ 120 | 189.7 | 179.7 | 199.4 | dac, schematic |
| h1 step, smallest to largest, mV | 0 to 4 | 3.01 to 3.01 | 2.85 to 2.85 | 3.16 to 3.17 | dac, schematic |
| Strobe delay range, ps | ≥ 500 at ff_cold | | 736 | 588 | delay, schematic |
| Largest strobe delay step, ps | ≤ 25 at ss_hot | | 13.7 | 10.1 | delay, schematic |
| Slicer clock to output at 10 mV, ps | ≤ 250 | 161 | 209 | 122 | slicer, schematic |
| Slicer input against VCAL in calibration, mV | ≤ 1 | 0.51 | 0.83 | 0.33 | cal, schematic |
| VCAL ripple, every slicer clocked, mV | ≤ 2 | 1.34 | 1.09 | 1.69 | cal, schematic |
| h1 settling, words | ≤ 20,000 | 8,253 | 479 | 127 | model on block runs |
| h1 error after settling, LSB | ≤ 2 | 1.08 | 0.87 | 0.87 | model on block runs |
| Timing margin at 1e-12 (estimate), UI | ≥ 0.3 (stretch) | 0.739 | 0.732 | 0.741 | model on block runs |
| Residual offset after trim, mV | ≤ 12 | not built | | | |
| Logic bench, reset test, OpenROAD flow | | not built | | | |

Rows in bold are unmet, and signoff/pending lists them with every other item not built yet, such
as the trim bench, the logic, its flow and the slicer pair's layout. The lane bench took 790 to
970 CPU seconds a corner over two whole runs against its budget of 720, which is also on that list.

## 2. Use

Two commands serve the project:

| Command | What it does |
|---|---|
| `make test` | Builds everything from source (the channel netlist and a Yosys synthesis of the logic that fails on any latch), runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. CI runs it through `.ci/run`. |
| `make lane` | Runs the lane bench at the typical corner: block runs, the aperture bench, the logic trained in Icarus on the model, then the transistor lane with PRBS7 through the channel and the logic's codes, and prints its figures. |

Other targets run one part: `make synth`, `make aperture` and `make pattern` (typical corner),
`make trim-timing` (two trim samples at ss_hot against the trim bench's CPU budget) and
`make crossed` (block benches at the crossed corners of signoff/crossed/crossed.toml, outside CI).

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45,
Icarus Verilog 13, Yosys with read_slang, tclsh, Python 3 with numpy, scipy, matplotlib, pytest
and cocotb 2.1, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs the distribution and
Python packages and stops if a tool is missing. `signoff` judges every figure against the
specification's limits, and its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending, which lists every limit not met
yet with its best figure.

## 3. Layout of the repository

The following table gives the folders.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and rx_lane.spice, the lane's top level |
| channel/ | channel.tcl and the channel netlist it generates |
| rtl/ | coeffshift_ctrl, the logic, in SystemVerilog, one module a file |
| tb/ | the logic's cocotb bench around the model, its reset test and the Icarus training |
| benches/ | ngspice decks, the Tcl bench runner run.tcl and the figure scripts |
| model/ | the Python budget model, training and measurement extractors |
| signoff/ | sign-off configurations, the locked limits copies, the pending list, and crossed/ |
| tests/ | unit tests, with cases/ (inputs written here), fixtures/ and faults/ |
| doc/ | datasheet, logic, model, crossed corners, failure notes, review table and plots |
