# coeffshift

coeffshift is the read-side DQ receiver of a DRAM interface on SKY130 at 1.8 V. One lane takes
2 Gb/s single-ended POD-style data with a forwarded 1 GHz differential strobe, equalises it with a
half-rate loop-unrolled one-tap DFE, and delivers 16-bit words at 125 MHz. The tap h1 and the data
level are adapted by log-log LMS, in which data and error are quantised to powers of two, so every
update adds a word with a single set bit and needs no multiplier or shifter. Each word updates the
accumulators once, by the sum of its kept samples rounded to a power of two. The logic also
searches the pole of a tail equaliser and trains its amplitude by the same kind of LMS.

```
 DQ ──pad──┬─ rx_term (40 Ω to vtt)
           ├─ cal_mux ─ slicer_pair (even: Vref+h1, Vref−h1) ─ dfe_mux ─ deser4 (even) ──┐
           ├─ cal_mux ─ slicer_pair (odd:  Vref+h1, Vref−h1) ─ dfe_mux ─ deser4 (odd)  ──┤ rx_data[7:0]
           └─ cal_mux ─ err_slicers (even: L−off, L, L+off) ─ dfe_mux ×3 ─ deser4 ×3 ───┤ rx_err[11:0]
 DQS_T/C ──pads── rx_term ×2 ── dqs_rx ── dqs_delay ── clk_gen ── clk_even, clk_odd      │ rx_clk 250 MHz
                                             dly_code     └── clk_div (÷4) ───────────────┘
 bias_gen ── unit current to every thr_dac      vcal_gen ── VCAL (calibration reference)
 tail_eq ── dec_even, dec_odd into one RC (tail_code, pole_code) ── te, to (one buffered node a
            half; its summing inside the comparators is not built yet)
 coeffshift_ctrl (SystemVerilog, 125 MHz) ── codes, cal_en, dly_code, tail_code, pole_code;
                                             16-bit words out
```

## 1. Results

The figures below come from one run of `.ci/run` (that is `make test`) on a clean clone of commit
1f09f37 with an empty HOME on 2026-12-22, which took 30.9 minutes of wall time and 173.8 CPU-minutes
on 8 cores, 526 times the reference deck's 19.8 CPU-s on that host, and ended SIGNOFF OPEN on
coeffshift.toml (51 of 54 rows met, 6 of 6 faults caught) and SIGNOFF PASS on slicer_pair.toml. The
three open rows are tail_vmargin, whose tail does not reach the comparators yet, the tail network's
kernel error and the first strobe edge after a parked strobe. Against the run of b2d4da5 the logic
updates each accumulator once a word, by the rounded sum of the word's kept steps in four pipeline
stages, and trains the tail's pole and amplitude after the second adaptation, and the blocks bench
trains the tail on the model of each corner. The analog blocks are those of b2d4da5, and every
analog row of the table below read the same in this run. h1 now settles in 895, 981 and 886 words
counted through the tail's search (902, 981 and 886 before), and the model's margin with the tail
that the logic trained is 102.8, 120.1 and 101.2 mV with the tail weighted 1 at the comparator, a
stand-in until the comparators' tail pair is built. The commits after 1f09f37 add a case to the
logic bench (tail_full with both adaptations at their reset lengths; bench rtl on b16cb6b gave 0
failed checks of 334 in 48 cases, with 2 listed misses) and change documents. Both slicer pairs of
the lane are the drawn pair (layout/slicer_pair.tcl), simulated from Magic's extracted netlist with
capacitance only and its parallel fingers merged (doc/extraction.rst). Every other block is a
schematic in ngspice with junction areas and estimated wire loads, and the estimates of the undrawn
slicers and DACs follow the drawn pair's extraction. The pair's own bench runs on signoff's
extraction of the pair with its parallel fingers merged in the same way. The lane ran 192 PRBS7 bits
at each corner (32 of warm-up) with the codes that coeffshift_ctrl found in Icarus on the model of
that corner, and compared the 144 that the deserialisers delivered after the pipeline filled. That
proves no low error rate, and ngspice's devices are silent in transient. Rates from the model are
estimates with the slicer noise and the clock jitter that the blocks bench measures at each corner
(rows below). The lane's margin is read on the comparator's differential input at the slicer's
aperture, which the aperture bench measures at each corner. The flow rows come from the stock
OpenROAD flow at its own slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 %
derate, and are given in the tt column. Limits marked (project) are the project's own rows from the
design review, limits marked (budget) are CPU budgets of the design review, and the others are the
specification's.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors (compared bits) | 0 | 0 (144) | 0 (144) | 0 (144) | lane, extracted pair |
| Inner vertical margin, lane, mV | ≥ 30 at ss_hot | 75.3 | 90.3 | 72.5 | lane, extracted pair |
| Inner vertical margin, model, mV | | 76.8 | 89.5 | 75.7 | model on the lane bench's block runs |
| Model against lane on the margin, % | ≤ 20 | 2.0 | 0.96 | 4.4 | lane and model |
| Error bits off their even bit (DR-1) | 0 (project) | 0 | 0 | 0 | lane, extracted pair |
| Receive energy, pJ/bit (vtt excluded) | ≤ 10 at tt | 6.09 | 5.17 | 6.94 | lane, extracted pair |
| Termination power from vtt, mW | | 34.5 | 30.0 | 39.2 | lane, extracted pair |
| Comparator kick at the aperture, median, mV | | −112.2 | −99.8 | −129.4 | lane, extracted pair |
| Pad kick at the aperture, mV |  | −9.2 | −8.8 | −12.1 | aperture, extracted pair |
| Slicer aperture after clk_even, ps | −50 to 50 (project) | 23.4 | 33.3 | 17.7 | aperture, extracted pair |
| Offset of the +h1 data slicer at its aperture, mV | ±8 (project) | −0.79 | 0.01 | −1.44 | aperture, extracted pair |
| clk_even edge against the model's instant, ps | | 2.8 | −0.4 | 2.7 | lane, extracted pair |
| Lane transient, CPU-s a bit | ≤ 1.5 (budget, DR-16) | 1.98 | 2.00 | 2.18 | lane, host of the run above |
| Lane bench, CPU-s | ≤ 720 (budget) | 538 | 531 | 592 | lane, host of the run above |
| Energy, all ones against all zeros, pJ/bit | ≤ 0.5 apart (project) | 5.829 against 5.746 | |  | pattern, extracted pair |
| Channel loss at 1 GHz, dB | 10 to 10.5 | 10.24 |  |  | channel model |
| h1 range, mV | ≥ 120 | 189.7 | 179.7 | 199.4 | dac, schematic |
| h1 step, smallest to largest, mV | 0 to 4 | 3.01 to 3.01 | 2.85 to 2.85 | 3.16 to 3.17 | dac, schematic |
| DAC settling time constant, ns |  | 88.2 | 117.4 | 65.9 | dac step run, extracted pair |
| Idle DAC and VCAL moves after a 130-code step, LSB | ≤ 0.5 (project) | 0.025 | 0.021 | 0.030 | dac step run, extracted pair |
| Strobe delay range, ps | ≥ 500 at ff_cold | | 934 | 550 | delay, schematic |
| Largest strobe delay step, ps | ≤ 25 at ss_hot | | 19.9 | 12.5 | delay, schematic |
| Strobe delay drift from a parked strobe, code 63, ps | ±2 (project) | 5.25 | 6.88 | −1.66 | delay, schematic |
| Strobe edges lost from a parked strobe | 0 (project) | 0 | 0 | 0 | delay, schematic |
| Tail amplitude at tail code 63, mV | ≥ 25 (project) | 39.6 | 25.6 | 46.2 | tail, schematic |
| Largest tail amplitude step, mV | ≤ 1 (project) | 0.65 | 0.55 | 0.97 | tail, schematic |
| Smallest tail amplitude step, mV | ≥ 0 (project) | 0.63 | 0.40 | 0.73 | tail, schematic |
| Largest tail LSB over the pole codes, mV | ≤ 1 (project) | 0.64 | 0.48 | 0.93 | tail, schematic |
| Tail full scale a/(1−r), mV | ≥ 60 (project) | 391 | 357 | 428 | tail, schematic |
| Tail pole, code 0 and code 7, per UI | ≤ 0.35 and ≥ 0.85 (project) | 0.11 and 0.90 | 0.18 and 0.93 | 0.07 and 0.86 | tail, schematic |
| Tail kernel against a·r^(k−2), summed error, mV | ≤ 2 (project) | 3.88 | 4.21 | 3.92 | tail, schematic |
| Tail tap at k = 1, mV | ≤ 0.5 (project) | 0.28 | 0.25 | 0.35 | tail, schematic |
| Tail decision entry after the sampling instant, ps | 0 to 70 (project) | 3.8 to 27.6 | 2.7 to 39.8 | 2.8 to 18.9 | tail, schematic |
| Tail energy, buffers included, pJ/bit | ≤ 0.3 at tt (plan, no row) | 0.099 | 0.082 | 0.118 | tail, schematic |
| Flip code against the model's, codes | −1 to 1 (project) | −1 | −1 | −1 | blocks, extracted pair |
| Pair clock to output at 10 mV, ps | ≤ 250 | 185.2 | 241.6 | 144.9 | pair, Magic's extracted netlist |
| Slicer clock to output at 10 mV, ps | ≤ 250 (project) | 189.4 | 245.7 | 149.4 | slicer, extracted pair |
| Slicer input against VCAL in calibration, mV | ≤ 1 (project) | 0.30 | 0.63 | 0.18 | cal, extracted pair |
| VCAL ripple, every slicer clocked, mV | ≤ 2 (project) | 1.44 | 1.17 | 1.79 | cal, extracted pair |
| Residual offset after trim, worst (samples), mV | ≤ 12 | 2.81 (20) | 2.64 (20) | 3.86 (20) | trim, extracted pair, mismatch |
| First capture setup, slicer at 1 mV, ps | ≥ 50 (project) | 299 | 254 | 341 | backend, extracted pair |
| First capture hold, ps | ≥ 50 (project) | 488 | 484 | 490 | backend, extracted pair |
| Back-end bit errors (compared bits) | 0 (project) | 0 (180) | 0 (180) | 0 (180) | backend, extracted pair |
| Slicer input-referred noise, mV rms |  | 0.73 | 0.81 | 0.68 | blocks, .noise frozen in integration, extracted pair |
| Noise check, fitted against applied | | 1.02 | 0.86 | 0.83 | aperture, seeded transient, extracted pair |
| clk_even random jitter, ps rms | | 1.01 | 1.23 | 0.93 | blocks, .noise at the switching points, schematic |
| h1 settling, words | ≤ 20,000 (≤ 5,000, project) | 895 | 981 | 886 | logic trained on the model of the block runs, tail included |
| h1 error after settling, LSB | ≤ 2 | 0.63 | 1.01 | 1.03 | logic trained on the model of the block runs, tail included |
| Trained tail code at pole code | | 31 at 3 | 47 at 1 | 26 at 1 | logic trained on the model of the block runs |
| Inner margin, model, without and with the trained tail (g_t = 1), mV | | 79.4, 102.8 | 92.0, 120.1 | 75.7, 101.2 | model on the blocks bench's runs |
| Trained dly_code | | 47 | 14 | 35 | logic trained on the model of the block runs |
| Timing margin at 1e-12 (estimate), UI | ≥ 0.3 (stretch) | 0.788 | 0.774 | 0.790 | model, with the measured noise and jitter above |
| Logic bench failed checks (checks, listed misses) | 0 | 0 (322, 1) | |  | rtl, Icarus |
| Offset beyond the trim range flagged | 1 | 1 |  |  | rtl, Icarus |
| Outputs unknown after reset | 0 | 0 |  |  | reset, Icarus |
| Routing violations (flow) | 0 | 0 |  |  | flow, OpenROAD, 5 % derate |
| Antenna violations (flow) | 0 | 0 |  |  | flow, OpenROAD, 5 % derate |
| Setup slack, slow, ns (flow) | ≥ 0 (≥ 0.3, project) | 0.351 | |  | flow, OpenROAD, 5 % derate |
| Hold slack, slow, ns (flow) | ≥ 0 | 0.336 | |  | flow, OpenROAD, 5 % derate |
| Setup slack, fast, ns (flow) | ≥ 0 | 0.986 | |  | flow, OpenROAD, 5 % derate |
| Hold slack, fast, ns (flow) | ≥ 0 | 0.051 | |  | flow, OpenROAD, 5 % derate |

The whole run aims at 30 minutes and 200 CPU-minutes (DR-48), so that a 2-core machine would finish
it in about 100 minutes. CPU seconds depend on the host: the same commit, b2d4da5, took 308.5
CPU-minutes on the first host and 121.4 on another, and the run above took 173.8 on a third, where
the reference deck takes 19.8 CPU-s, so every run now prints its CPU as a multiple of that deck (526
here). On the first host, the slowest seen, this run would take about three times as much,
because b2d4da5 took 2.5 times the CPU there that it took on the second host, which runs the
reference deck in 23.4 CPU-s. In the run
above the main sign-off took 1,270 s and the six faults 534 s. The lane's transient took 1.98 to
2.18 CPU-s a bit against the 1.5 of DR-16, the back-end bench 220 to 312 CPU-s a corner against its
120, a trim sample 15 on average against its 40, and the flow 2,165 CPU-s on 4 threads. The
budgets missed on the first host stand in signoff/pending, and doc/ci_runtime.rst gives what each
change saved and what would close the rest. signoff/pending also lists the inner margin with the tail
equaliser (tail_vmargin, 90 mV), whose summing inside the comparators is not built, the tail
network's kernel error, the first strobe edge through dqs_delay after a
parked strobe (strobe_start_drift, 5.25 and 6.88 ps at tt and ss_hot against 2), and the strobe
path and energy items of architecture section 12 that are not built yet. The clk_even duty error is
within its 10 ps at codes 0 and 63 at every crossed corner outside CI, and beyond it at mid-range
codes (doc/crossed_corners.rst). signoff's report labels a row "schematic"
whenever its bench simulates any cell from its schematic, so the lane's rows read "schematic"
although both slicer pairs are extracted. report.json names the extracted cell. Faults planted in
CI, in signoff/coeffshift.toml: a swapped DAC MSB (h1_monotonic), DAC bits 2 and 3 swapped
(h1_settle, a model row) and a missing dump switch (dac_step_cross), each made in the schematic and
the drawn DAC alike, a wrong zero-level LMS sign and a short first calibration settle (both
rtl_bench), and a tail decision that enters one UI early (tail_starts_at_h2). In
signoff/slicer_pair.toml: a missing clock via in the layout and a bit-2 slip in the DAC's schematic
alone (both caught by LVS). All eight were caught in that run.

## 2. Use

Two commands serve the project:

| Command | What it does |
|---|---|
| `make test` | Builds everything from source (the channel netlist, a Yosys synthesis of the logic that fails on any latch, and the drawn slicer pair with its extracted netlist), then runs the unit tests on every core beside `signoff run` on every configuration in signoff/, and prints signoff/pending. CI runs it through `.ci/run`, which ends by printing the run's wall time and CPU-minutes. |
| `make lane` | Runs the lane bench at the typical corner: block runs, the aperture bench, the logic trained in Icarus on the model, then the transistor lane with the drawn pair's extracted netlist, PRBS7 through the channel and the logic's codes, and prints its figures. |

Other targets run one part: `make synth`, `make gds` (the pair's GDS from layout/slicer_pair.tcl),
`make layout` (the GDS, then `signoff extract` and the merged netlist that the lane simulates),
`make flow` (coeffshift_ctrl through the stock OpenROAD flow scripts, as bench flow runs it),
`make aperture` and `make pattern` (typical corner), `make trim-timing` (two trim samples at ss_hot
against the trim bench's CPU budget), `make crossed` (block benches at the crossed corners of
signoff/crossed/crossed.toml), `make plots` (the learning curves and the eye, bathtub and margin
scan of doc/plots from named runs), `make energy` (the receive energy by block at tt, from
signoff/energy/energy.toml), `make powerup` (the DAC thresholds after the supplies ramp from
0 V, from signoff/powerup/powerup.toml) and `make layout-png` (doc/plots/slicer_pair.png). None
of these is part of CI.

Both commands first run `make setup`, which stops at once with a message if `$PDK_ROOT` does not
hold the SKY130 kit or a tool is missing, and installs the Python packages of requirements.txt
into the Python that runs the project (`python3` on the PATH, so an activated virtual environment
gets them). `make test` also stops at once if `$FLOW_HOME` does not hold the OpenROAD flow scripts.
On a fresh machine of this kind, with a clean clone and a virtual environment that holds numpy
alone, both commands install the rest and reach their benches.

`make test` runs both configurations at once with two jobs a core (`SIGNOFF_JOBS`), because signoff
runs the planted faults side by side and divides its jobs among them. The cores are those that the
process may run on (`nproc` without signoff's `OMP_NUM_THREADS`), so a run pinned with `taskset`
sets its jobs and the flow's threads as a machine of that size would. The flow takes at most four
threads, because eight cost half as much CPU again for the same wall time. The reports go to
`$SIGNOFF_OUT`, outside the project, because signoff copies the whole project with build/ for
every planted fault. By default that is `$TMPDIR/signoff-`, the name of the project's folder and a
checksum of its whole path, so two checkouts never share a folder, and the log names it. The logs
of both runs stay in build/signoff-coeffshift.log and build/signoff-slicer_pair.log.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45,
Icarus Verilog 13, Yosys with read_slang, Magic with the SKY130 tech files, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, tclsh, Python 3 with numpy, scipy, matplotlib, pytest,
pytest-xdist and cocotb 2.1 (`make setup` installs the Python packages), and the SKY130 PDK under
`$PDK_ROOT`. `make layout-png` also needs the Python at `$PYTHON_EXE`, which has the klayout
module. `.ci/run` installs the distribution packages (tcl, make, patch), stops if a tool is
missing, and runs `make test`. `signoff` judges every figure against the specification's limits,
and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in signoff/pending, which lists every limit not met yet with its best figure.

## 3. Layout of the repository

The following table gives the folders.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and rx_lane.spice, the lane's top level |
| layout/ | slicer_pair.tcl, the Magic script of the drawn even slicer pair |
| flow/ | config.mk, the SDC and run.sh of coeffshift_ctrl's OpenROAD flow |
| channel/ | channel.tcl and the channel netlist it generates |
| rtl/ | coeffshift_ctrl, the logic, in SystemVerilog, one module a file |
| tb/ | the logic's cocotb bench around the model, its reset test, the Icarus training and the generator's bits for the lane |
| benches/ | ngspice decks, the Tcl bench runner run.tcl and the figure scripts |
| model/ | the Python budget model, training and measurement extractors |
| signoff/ | sign-off configurations, the locked limits copies, the pending list, crossed/ and energy/ |
| tests/ | unit tests, with cases/ (inputs written here), fixtures/ and faults/ |
| tools/ | plot and table generators, and merge_parallel.py for the pair's extracted netlist |
| doc/ | datasheet, logic, model, drawn pair, crossed corners, failure notes, review table and plots |
