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
```

## 1. Results

RESULTS_TABLE

## 2. Use

Two commands serve the project:

| Command | What it does |
|---|---|
| `make test` | Builds everything from source, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. CI runs it through `.ci/run`. |
| `make lane` | Runs the lane bench at the typical corner: block runs, training on the model, then the transistor lane with PRBS7 through the channel, and prints its figures. |

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, tclsh,
Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run`
installs the distribution and Python packages. `signoff` judges every figure against the
specification's limits, and its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending, which lists every limit not met
yet with its best figure.

## 3. Layout of the repository

The following table gives the folders.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and rx_lane.spice, the lane's top level |
| channel/ | channel.tcl and the channel netlist it generates |
| benches/ | ngspice decks, the Tcl bench runner run.tcl and the lane's figure script |
| model/ | the Python budget model, training and measurement extractors |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | unit tests, with cases/ (inputs written here), fixtures/ and faults/ |
| doc/ | datasheet, design notes, failure notes, review table and plots |
