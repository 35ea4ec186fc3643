==================================
coeffshift drawn slicer pair
==================================

1. Layout
=========

The even slicer pair (circuits/slicer_pair.spice) is drawn by one Magic script,
layout/slicer_pair.tcl, from the kit's device generators and straight metal of its own. ``make gds``
runs it in batch and writes build/gds/slicer_pair.gds, and ``make layout`` then extracts the pair
and writes the netlist that the lane simulates. The pair measures 136.84 × 170.9 µm (23,386 µm²).
Its two halves are mirror images about a vertical axis, each a thr_dac_core below its slicer. The
clock comes down the axis and branches to both comparators with equal length. The picture is
doc/plots/slicer_pair.png (tools/layout_png.py, ``make layout-png``).

Each thr_dac_core is 64.92 × 127.9 µm. Its 255 current units (w = 0.42 µm, l = 8 µm) form two
blocks of four columns by 64 rows. Rows mirrored through the array's centre carry the same bit, so
every bit's centroid lies at the centre. Dummy rows and columns on vss surround the array, and tap
columns stand in its three gaps. The switches, the bit buffers and both R_T resistors lie around
the array, and the eight MIM decaps cover all of it. In the strongarm_core the input pair is drawn
A B B A in two-finger segments with shorted dummies at its ends, and the cross-coupled and
precharge pairs are mirror images. The signal and threshold paths through the two cal_mux_cores
are mirror images of equal length, so the comparator's kick meets the same load on in and ref.

The pair passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in its own
configuration, signoff/slicer_pair.toml, which also runs the pair bench on Magic's netlist. The
planted layout fault (tests/faults/layout_clock_via.patch, a via left out between each
comparator's clock line and its branch) is caught by LVS.

2. Netlists
===========

Magic's netlist of the pair holds 2,048 devices and 1,032 capacitors, because every finger is a
device of its own. Each thr_dac_core alone accounts for 954 devices, of which 147 are dummies. A
lane with both pairs in that form had not finished its transient at tt after 30 minutes, against
about 8 minutes with the schematic (doc/failures/lane-drawn-fingers.rst). The lane therefore
simulates the same netlist with its parallel fingers merged by tools/merge_parallel.py, 184 MOS
devices with ``m`` and ``mult`` set to their count, every capacitor kept. At tt the pair bench gave
185.2 ps on both netlists (signoff sim with a configuration that names the merged netlist, not
committed). signoff/coeffshift.toml names the merged netlist as the pair's ``extracted`` view, and
signoff checks it against the schematic. The lane's deck reads the node xdac_p_d7, which only the
extracted netlist has, and prints it as extracted_msb_drain_v.

The extracted wiring on the pair's nets is well above the schematic's estimates, as the following
table shows (sums of Magic's capacitors on each net, build/extracted/slicer_pair.spice, +h1 half).
The undrawn error slicers and the VCAL DAC now carry these figures as their estimates. In the
comparator and its latch every coupling of more than 0.3 fF between two nets of the cell is kept as
a coupling (the tail to dn and dp, 1.9 fF each, for example), because lumped to ground those
couplings slowed the inputs' settling after each kick
(doc/failures/cal-input-error-ss-hot.rst).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Net
     - Estimate before (fF)
     - Drawn (fF)
     - Note
   * - in_p, ref_p
     - 5, 5
     - 11.6, 11.5
     - mux output and the wire to the comparator
   * - outn_p, outp_p
     - 2, 2
     - 8.0, 8.2
     - 1.3 fF between them
   * - dn_p, dp_p, tail_p
     - 1, 1, 1
     - 6.1, 6.1, 9.0
     -
   * - qp, qb_p
     - 5, 3
     - 5.9, 4.2
     -
   * - thr_p
     - 15
     - 749
     - 661 fF of it to vddq, beside the 14.6 pF decap
   * - nbias
     - 20 a DAC
     - 628 for both DACs
     -
   * - g7_p, ba7_p
     - 5, 5
     - 43, 42
     - MSB switch gates
   * - clk
     - 
     - 22.8
     - both comparators

3. What extraction moves
========================

The following table gives, at each corner, the figures that extraction moves, schematic first and
extracted second. The schematic figures come from the whole CI run of commit 65f49d5, whose pair
carried the estimated wire loads. The extracted figures come from the whole CI run of commit
69aef64, the first with the drawn pair in every bench, on a machine that was also running other
work (so its CPU seconds are high). Clock to Q is the slicer bench (10 mV about the threshold,
10 fF loads), the offsets are the raw offsets of both slicers over the trim bench's 20 mismatch
samples before trim, the DAC step tau is the dac bench's settling time constant on the pair's
threshold after a code step, and the lane margin is the inner vertical margin on the comparator's
differential input, with 144 PRBS7 bits compared (192 simulated) at each corner and no error in
either run. tools/extraction_table.py writes the table from the two runs' spec folders.

=======  ===============  ===============  =================  =======  =================  ================
Corner   Clock to Q (ps)  Offset RMS (mV)  Offset worst (mV)  Samples  DAC step tau (ns)  Lane margin (mV)
=======  ===============  ===============  =================  =======  =================  ================
tt       161.2 / 189.4    4.64 / 5.82      11.86 / 12.89      20 / 20  83.9 / 88.2        74.1 / 75.1
ss_hot   208.6 / 245.7    4.76 / 6.51      12.70 / 13.36      20 / 20  112.3 / 117.4      86.0 / 85.1
ff_cold  121.6 / 149.4    4.83 / 5.52      11.58 / 12.70      20 / 20  62.3 / 65.9        71.6 / 70.8
=======  ===============  ===============  =================  =======  =================  ================

The drawn pair is 28 to 37 ps slower from clock to output, mostly from the 8 fF on each
comparator output and the wiring of the SR latch. In the pair's own bench, with a dfe_mux load
and 200 fF on the pad, the extracted pair gives 185.2, 241.6 and 144.9 ps at tt, ss_hot and
ff_cold against 250 (signoff/slicer_pair.toml), where the schematic without wire loads gave 141.8,
185.8 and 105.6 ps. The offset spread grows by 0.7 to 1.8 mV rms (the cause was not isolated). The trim
still leaves every sample within its 12 mV limit, with a worst residual of 2.81, 2.64 and 3.86 mV at tt, ss_hot and ff_cold. The DAC settles 4 to 5 % slower from the wiring on its
drains and its output. The lane's margin moves by less than 1 mV, and the model follows it
within 1.9 to 3.7 %.

The aperture bench's kicked input offset of the data slicers fell from −5.6 mV to −1.6 mV at tt,
and the back-end bench found the drawn pair tripping 2.3 to 2.8 mV below its threshold at tt,
where the schematic tripped above it, so its trip staircase now spans ±6 mV.
