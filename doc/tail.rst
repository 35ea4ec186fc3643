==========================
Tail equaliser design note
==========================

1. Network
==========

The unrolled tap removes h1 alone, and the post-cursors from h2 on follow one exponential closely
enough to be cancelled by a two-tap IIR tail (architecture section 11). The tail adds a·x(n) to
every comparator's decision at each sampling instant, where x(n) = d(n−2) + r·x(n−1) and d = ±1 is
the latched decision. tail_eq (circuits/tail_eq.spice, 78 devices) forms it as a decision-driven
current into one differential RC whose time constant is −UI/ln r. tail_code sets the current and
pole_code the RC.

The ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Port
     - Function
   * - dec_even, dec_odd
     - latched decisions of the two halves, from the dfe_mux latches
   * - clk_even, clk_odd
     - half-rate clocks from clk_gen
   * - tc0 to tc5
     - tail_code, amplitude in units of the DAC unit current
   * - pc0 to pc2
     - pole_code, RC tap and capacitance
   * - nbias
     - unit current bias from bias_gen, shared with the thr_dac units
   * - te_p, te_n
     - buffered tail nodes of the even half (five comparators)
   * - to_p, to_n
     - buffered tail nodes of the odd half (two comparators)

The amplitude source is six binary-weighted groups of thr_dac units (W = 0.42 um, L = 8 um) with a
switch each, under a cascode that keeps the units' 25 fF off the common source. Two NMOS decision
pairs steer the current, a one sinking it from tn. Each half's pair reaches the RC through branch
switches above it, clocked by copies of the other half's clock that rise fast and fall slowly, so
the branches overlap high at every bit edge and the current changes side about 25 ps after the
clock crossing, whether or not the decision changes. A decision changes only while its branch is
off, so bit n is sampled before d(n−1) enters the RC. Each side of the RC (tail_rc) is a poly
chain with a tap for every pole code, tied to vdd through a three-level PMOS tree, and a MIM
capacitance of 55 fF at every code, 110 fF more at every code but 0 and 32 fF more at codes 3 and
7. Four NMOS source followers of about 20 uA, with short sinks, buffer the RC onto each half's
pair of tail nodes. Their lag of about 50 ps adds to the decision's entry.

Because the unit current is VDDQ over a poly resistor and the RC resistor is the same poly, the
amplitude of a fast pole is a resistor ratio times VDDQ. A slow pole's amplitude follows the unit
current alone, so the LSB spreads with the poly corner and temperature at the high pole codes.
The capacitor split holds that spread within the 0.4 to 1 mV window
(doc/failures/tail-lsb-corners.rst). The tail bench gave the LSB of each pole code in the following
table (schematic, mV, fitted at tail code 32).

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.592
     - 0.596
     - 0.617
     - 0.599
     - 0.585
     - 0.642
     - 0.641
     - 0.607
   * - ss_hot
     - 0.480
     - 0.416
     - 0.434
     - 0.447
     - 0.399
     - 0.436
     - 0.432
     - 0.410
   * - ff_cold
     - 0.684
     - 0.815
     - 0.863
     - 0.866
     - 0.831
     - 0.927
     - 0.933
     - 0.902

tail_eq's buffered nodes drive a tail pair inside each comparator (section 4).

2. Tail bench
=============

The tail bench (benches/bench_tail.tcl, ``signoff sim signoff/coeffshift.toml tail``) simulates
bias_gen, clk_gen, two dfe_mux and tail_eq on the schematic at each corner, with the decisions as
sources that change 0.45 ns (even) and 0.95 ns (odd) after each clock rise. It runs two parts.

- One transient of 36 ns for each of the eight pole codes at tail code 32, with a 20 ps step
  limit, driven by four decisions at zero and 64 PRBS7 bits (seed 0x35).
- Operating points over the 64 tail codes at pole codes 0 and 7, with clk_even held high and the
  odd decision at one. At tail code 0 no current flows, so the level of a decision of zero is the
  mirror of that of one about it, and only half the points are solved.

model/coeffshift/tail.py reads the runs. Its response command samples each half's tail node at the
half's sampling instants (the aperture after the clock crossing, 23.4 / 33.3 / 17.7 ps at tt /
ss_hot / ff_cold on the drawn pair), fits a kernel of eight taps plus a geometric remainder to
the decisions, and fits one pole to both halves' kernels with each half's own amplitude, tap at
k = 1 and error, taking the a and r with the least sum of absolute distances
(doc/failures/tail-pole-fit.rst). It also finds the instants at which d(n−1) starts and ends its
change of side. Its levels command gives the LSB, the steps, the amplitude at code 63 and the full
scale from the operating points, and its table command writes tail.json (LSB and r per pole code)
for the model. The energy is the network's mean supply current times VDD over 2 Gb/s.

The rows of signoff/coeffshift.toml and the bench's figures in the clean-clone run of b2d4da5 are
given in the following table. The planted fault tests/faults/tail_early_decision.patch must fail
tail_starts_at_h2. The bench's time limit is 15 minutes, and its CPU time is given in
doc/ci_runtime.rst.

.. list-table::
   :header-rows: 1
   :widths: 26 30 14 10 10 10

   * - Row (figure)
     - Measure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - tail_amplitude_top (top_mv)
     - a at tail code 63, least of pole codes 0 and 7, mV
     - ≥ 25
     - 39.6
     - 25.6
     - 46.2
   * - tail_step (step_max_mv)
     - largest amplitude step, pole codes 0 and 7, mV
     - ≤ 1
     - 0.65
     - 0.55
     - 0.97
   * - tail_monotonic (step_min_mv)
     - least amplitude step, mV
     - ≥ 0
     - 0.63
     - 0.40
     - 0.73
   * - tail_lsb (lsb_max_mv)
     - largest LSB over the pole codes, mV
     - ≤ 1
     - 0.64
     - 0.48
     - 0.93
   * - tail_full_scale (full_scale_mv)
     - a/(1−r) at tail code 63 and pole code 7, mV
     - ≥ 60
     - 391
     - 357
     - 428
   * - tail_pole_low (pole_low)
     - r at pole code 0, larger half
     - ≤ 0.35
     - 0.11
     - 0.18
     - 0.07
   * - tail_pole_high (pole_high)
     - r at pole code 7, smaller half
     - ≥ 0.85
     - 0.90
     - 0.93
     - 0.86
   * - tail_response_error (error_mv)
     - kernel against a·r^(k−2) summed over k = 1 to 8, worst pole code and half, mV
     - ≤ 2
     - 3.88
     - 4.21
     - 3.92
   * - tail_starts_at_h2 (h1_leak_mv)
     - largest tap at k = 1, mV
     - ≤ 0.5
     - 0.28
     - 0.25
     - 0.35
   * - tail_entry_early, tail_entry_late (entry_min_ps, entry_max_ps)
     - change of side after the sampling instant, ps
     - 0 to 70
     - 3.8 to 27.6
     - 2.7 to 39.8
     - 2.8 to 18.9
   * - none (energy_pj_per_bit)
     - energy, buffers included, pJ/bit
     - ≤ 0.3 at tt
     - 0.099
     - 0.082
     - 0.118

The kernel error misses its row at every corner, because h2 is about a third short of the later
taps' decay (doc/failures/tail-drive-timing.rst).

3. Summing into the comparators
===============================

3.1 Constraints
---------------

The tail must reach each of the seven comparators. A placement of that summing must meet, at the
same time, the kick of the comparators on the tail node at the aperture within 2 mV, the slicer's
kicked offset within ±8 mV, its clock to output within 250 ps at ss_hot, the trim residual, the
thresholds within about 46 mV of VDDQ (the high error slicer sits at the one level plus 24 mV), a
full scale a/(1−r) of at least 60 mV at the comparator with steps of at most 1 mV, and at most
0.3 pJ/bit at tt for the whole tail, buffers included. The even half carries five comparators
and the odd half two. tail_eq itself takes 0.0985 pJ/bit at tt, about 0.048 of it in the four
followers.

The comparator draws about 20 fC from its threshold side at each clock edge and returns it at
precharge. The tail changes by a(x(n) − x(n−2)) between two samples of one half. With random data
and the trained taps (a = 10 / 12.5 / 20 mV and r = 0.77 / 0.76 / 0.41 at tt / ss_hot / ff_cold)
its mean magnitude is 11.6 / 14.5 / 23.0 mV over two UI and 10.0 / 12.5 / 20.0 mV over one UI. A
driver that draws charge from 1.8 V only to lift a node, with no bias, spends C times the mean step
times 1.8 V over two a step, which for seven comparators is 0.037 pJ/bit at tt for every pF on
each.

3.2 Decks
---------

The simulated figures come from one-slicer schematic decks at tt and ss_hot, which are not kept in
the project. Each holds one strongarm_core with its sr_latch_core, thr_dac_core at code 83 from
bias_gen, a cal_mux_core on each input, the pad driven from 40 ohm with rx_term and 220 fF, and a
clock of 60 ps edges through 50 ohm. Where the tail is used, a source behind 5 kohm and 110 fF
stands in for the RC, followed by tail_eq's source followers. The trip point is read with a slow
ramp on the pad (0.8 mV a clock) as the pad's distance from the threshold side's operating point
where the latch first flips. The kick is the change of a node from 20 ps before the clock crossing
to 25 ps after it (the aperture is 23 to 33 ps after clk_even), and its peak to peak over a cycle.
Clock to output is read at 10 mV either side of the trip point, and since the clock is not
clk_gen's only the change between placements counts. A trip-point run costs about 20 CPU-s. The
trim residual needs the trim bench on a built circuit and was run for no placement.

3.3 A node held by capacitance
------------------------------

The following table gives the kick and the trip point with today's threshold node and with
smaller decaps in place of its 14.6 pF, with no tail, at tt / ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Decap on thr
     - Kick at the aperture, mV
     - Kick peak to peak, mV
     - Trip point, mV
   * - 14.6 pF, as built
     - −0.20 / −0.11
     - 1.34 / 1.12
     - +2.0 / +1.3
   * - 7.3 pF
     - −0.39 / −0.22
     - 2.64 / 2.21
     - +2.0 / +2.2
   * - 3.65 pF
     - −0.78 / −0.44
     - 5.15 / 4.31
     - +3.6 / +3.0
   * - 1.83 pF
     - −1.53 / −0.86
     - 9.88 / 8.28
     - +6.0 / +4.8

Only about 3 fC of the 20 fC has moved by the aperture. Read across the aperture, 2 mV of kick
needs about 1.4 pF on the node, and read as the whole charge over the capacitance (DR-40) about
10 pF. A node of 2 to 4 pF keeps the trip point within 2 to 4 mV of today's, and every such
capacitance must move with the tail.

3.4 A node held by resistance
-----------------------------

A series resistor R_s between the thr_dac node and the threshold's cal mux, with a
transconductor driving the node between them, gives the comparator thr + I R_s. With no
transconductor and a capacitor C_m from the summing node to vddq, the ss_hot deck read the trip
point below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - R_s, C_m
     - Trip point, mV
     - Note
   * - 0
     - +1.7
     - as built
   * - 2 kohm, 20 fF
     - +3.7
     -
   * - 3 kohm, 1 fF
     - +1.7
     - mux junctions and comparator input only
   * - 3 kohm, 20 fF or 300 fF
     - beyond +20
     - node 48 mV above thr before each edge at 20 fF
   * - 3 kohm, 1 pF
     - about +8.5
     -
   * - 3 kohm, 3 pF
     - about +3.7
     -
   * - 5 or 8 kohm, 1 or 50 fF
     - beyond +20
     -

Behind R_s the comparator's charge leaves a sawtooth on the summing node that has not decayed by
the next edge once R_s C exceeds about 150 ps, and the ramp reads the node's static offset as a
shift of the trip point.

The placement was then built in the deck with R_s of 2 kohm and an NMOS pair of 10 um devices (or
4 um with a cascode on the drain at the summing node m) on the followers' outputs, its tail of
about 40 uA mirrored from nbias, one drain sinking from m and the other from vddq. The following
table gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - tt
     - ss_hot
   * - trip point against m, without and with cascode, mV
     - −6.0, −10.8
     - −5.6, −10.0
   * - kick on te_p at the aperture, without and with cascode, mV
     - −2.95, −0.016
     - −1.91, −0.006
   * - kick on m peak to peak, with cascode, mV
     - 176
     - 145
   * - clock to output at 10 mV, as built and with cascode, rise and fall, ps
     -
     - 172 and 176, 152 and 157
   * - m against the RC node, 4.5 ns after a 20 mV step, and at operating points
     - −0.43, −1.43
     - −0.31, −1.19
   * - m below VDDQ at thr_dac code 0 with no tail, mV
     - 151
     - 156
   * - pair current, uA
     - 39.8
     - 35.8

The trip point moves from today's by 6.9 to 8.0 mV without the cascode and 11.3 to 12.8 mV with
it, which added to the +h1 slicer's offset at its aperture (−0.79 / 0.01 mV) would leave the
±8 mV budget. Clock to output gains 4 to 5 ps, where the drawn slicer has 4.3 ps left. The gain at
DC is 3.3 to 3.9 times the gain over a few UI, because the current that m sinks also flows through
R_T and moves thr with thr_dac's 87 ns time constant, so the slow part wanders by 6.5 / 7.8 / 5.1
mV rms at the trained taps. Both signs of I need a source into a node near VDDQ, where no PMOS
source from vdd stays in saturation. An NMOS pair that only sinks draws its common-mode current
through R_T (228 mV of shift at 20 uA a side), and the standing current puts m 151 / 156 mV below
VDDQ at 40 uA and about 230 mV at the 60 uA that 60 mV of full scale across 2 kohm needs. At 40 uA
the full scale stops at about 40 mV. The 60 uA of class-A bias a comparator cost about 0.38 pJ/bit
for seven.

3.5 Placements
--------------

The following table gives each constraint's figure for the five placements, marked (est.) where
estimated and (sim.) where taken from the decks above. Energies are at tt at the trained taps.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Placement
     - Kick on the tail node
     - Slicer offset and clock to output
     - Headroom
     - Full scale and step
     - Energy, pJ/bit
     - Fails
   * - 1. one buffered node a half as the return of every R_T and decap
     - 100 fC on 76 pF, 1.3 mV peak to peak (est.)
     - as built (est.)
     - the node sits within the full scale of VDDQ and sources about 13 mA a step (est.)
     - met
     - 0.96 with an ideal driver (76.3 and 30.5 pF, 10 mV a UI), about 12 with a class-A driver of
       1.3 ohm settling in 100 ps (est.)
     - energy, headroom
   * - 2. a PMOS follower a comparator, resistor load to VDDQ, tail at its gate
     - −16.9 mV on the gate at the aperture, 46 mV peak to peak, tt (sim.)
     - trip point −18.8 mV at tt, beyond −20 mV at ss_hot (sim.)
     - gain 0.39 / 0.34 at 46 mV below VDDQ (sim.), no room for an NMOS follower or a current
       source (est.)
     - gain 0.72 / 0.70 at 250 mV below VDDQ (sim.)
     - 0.27 to 0.52 with fixed loads, 0.15 to 0.2 with loads switched with the range (est.), 10
       to 17 uA a comparator (sim.)
     - kick, offset, headroom
   * - 3a. R_s of 2 kohm and a pair a comparator
     - 0.02 mV with cascode (sim.)
     - trip point 6.9 to 12.8 mV off, clock to output +4 to +5 ps at ss_hot (sim.)
     - 151 / 156 mV at 40 uA (sim.), about 230 mV at 60 uA (est.)
     - 40 mV at 40 uA (est.), DC gain 3.3 to 3.9 times the UI gain (sim.)
     - 0.38 for 60 uA a comparator, plus tail_eq (est.)
     - headroom, offset, response, energy
   * - 3b. a decap of 1.8 to 3.6 pF a comparator, moved by a driver
     - 0.8 to 1.5 mV across the aperture, 5 to 10 mV peak to peak (sim.)
     - trip point 1.6 to 4.0 mV off (sim.)
     - as 1 (est.)
     - met
     - 0.07 to 0.13 with an ideal driver, about 6 with 50 ohm and 1 mA a comparator to settle in a
       UI (est.)
     - energy
   * - 4. charge-mode summing a comparator
     - −1.58 / −0.89 mV across the aperture (sim.)
     - trip point +1.2 / +1.3 mV, clock to output 171 / 153 ps rise / fall at ss_hot, as built;
       switch charge holds the node 15 to 16 mV above thr (sim.)
     - met, the node is passive (est.)
     - 9.2 mV a unit decision, decay 0.54 a sample at tt (sim.)
     - about 1.5, 0.36 pJ a sample for the switch gates and 0.06 for the plates a comparator
       (sim.)
     - energy

Placement 2 used a 20 um PMOS follower in its own well, its load a res_high_po from VDDQ sized for
250 mV (about 15 kohm) or 46 mV (about 4.4 kohm) below VDDQ, its gate fed behind 5 kohm and 50 fF.
Its gate-source capacitance carries the comparator's kick to the gate, where the tail is summed,
and its output of about 4 kohm moves the trip point by about 21 mV.

Placement 4 keeps a node of 1.83 pF behind each threshold's cal mux. Once a sample of its half a
1.25 pF capacitor is reset to thr_dac's node while the comparator evaluates, receives charge for
d(n−2) and r·d(n−3) from 17 and 13 fF capacitors whose plates inverters switch, and is shared with
the held node late in precharge, which gives the decay r² (r = 0.77). It replaces the RC and its
followers and draws no bias. Because the node is restored from thr at every share, the kick leaves
no residue. With 1 um PMOS switches the tail decayed by 0.92 a sample instead of 0.59, and the
60 um switches that settle within the phases take about 0.36 pJ of gate charge a sample. The
injected charge alone (about 54 fC a sample at a = 10 mV) would cost about 0.34 pJ/bit.

3.6 Outcome
-----------

No placement on the threshold side meets every constraint, and none was built. Where the kick is
held by capacitance, that capacitance must move with the tail every UI, and a driver that settles
within a UI costs several times 0.3 pJ/bit. Charge-mode summing, which needs no bias, took about
1.5 pJ/bit in its switches. Where the kick is held by resistance, the headroom near VDDQ cannot be
met together with the full scale, because the standing current of a 60 mV class-A swing flows
through a resistor from VDDQ, the trip point moves by 7 to 21 mV, and a follower carries the kick
to the tail's own node.

The plan's answer (architecture section 11, DR-50) moves the summing into the comparator: an
auxiliary differential pair beside each comparator's input pair, whose gates take its half's
buffered tail nodes (te_p and te_n for the five even comparators, to_p and to_n for the two odd
ones). Those nodes sit near 1 V, far from VDDQ, the kick that reaches them before the decision is
common mode, and none reaches the RC behind the followers. The pair's weight g_t is measured for
each comparator at each corner at its operating codes (DR-57), the lane's probe adds g_t times
the tail-node differential (DR-55), tail_code is held at 0 while cal_en is high (DR-58), and the
tail's kernel and amplitude are read at the comparator with all seven comparators clocked (DR-59).
The comparator's own sizing recovers the pair's load on dn and dp, and the drawn pair is redrawn
with it.

Charge-mode summing (placement 4) stays the fallback. Its open points are these.

- A held node of 1 pF with 0.7 pF shared, windows of about 400 ps and switches sized for them are
  estimated at about 0.6 pJ/bit, with about 2.8 mV of kick across the aperture at tt. A small
  bucket capacitor for the injection, with the decay made by a timed switch to thr, is estimated
  at 0.4 to 0.9 pJ/bit.
- Decay by sharing needs a shared capacitance of C_h (1/r² − 1), 7 times the held node at r =
  0.35, so the low pole codes need a timed switch or several shares.
- Calibration sees the 15 to 16 mV of switch charge through the same cal mux, which the trim bench
  must show in its residual.
- The share phase must follow the comparator's return of its kick at precharge.
- tail_code and pole_code become capacitor arrays on every comparator, and the RC and followers
  of tail_eq go.

Section 4 describes the pair as built on the schematic. tail_vmargin stands in signoff/pending
until the lane runs with the tail.

4. Tail pair in the comparators
===============================

4.1 Circuit
-----------

Each strongarm_core holds a tail pair beside its input pair. Its gates (ports auxp and auxn) take
the half's buffered tail nodes, te_p and te_n for the five even comparators and to_p and to_n for
the odd pair, and rx_lane now holds tail_eq with tail_code and pole_code as the ports tc and pc.
tail_eq drives te_p above te_n after ones, and the post-cursors of ones raise the pad, so the
comparator must subtract the tail. The device on auxp therefore pulls dp, beside inn, and the one
on auxn pulls dn, so a positive tail-node differential acts as a negative input differential.
With g_t defined as −d(flip input)/d(tail-node differential), the measured g_t is negative. The
model's y − A·x(n) takes A = tail_code·LSB_t·|g_t|, and the probe's sum of DR-55 adds g_t times
the tail-node differential with its sign.

Each side of the pair is a device from vss under a switch clocked with the comparator, rather
than a differential pair on a shared tail. In precharge the switch is off and the device's drain
rests at vss, so neither the rise of dn and dp nor a swinging source node reaches the gates. With
the pair's sources on the comparator's own tail instead, the weight deck of section 4.2 read 14
to 17 mV of precharge residue on te at tt, against the 2 mV allowed. The sizes are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Device
     - Size
     - Reason
   * - xap, xan (tail pair)
     - NMOS 8 / 0.15 um
     - g_t of 0.6 to 1.2 with the switches below; the weight follows the switch more than the pair
   * - xcp, xcn (switches)
     - low-Vt NMOS 6 / 0.15 um, gate clk
     - the pair's drains stay low, so it works near triode and the switch sets the weight: 4 um
       gave about 0.47 at tt, and regular-Vt switches of 8 um about 0.58
   * - xtail
     - NMOS 12 / 0.15 um (was 10)
     - recovers clock to output with the pair's load on dn and dp
   * - xln, xlp
     - low-Vt NMOS 7 / 0.15 um (was 5)
     - as xtail

The switch widths, the shared-tail residue and the extraction figures of section 4.3 come from
design runs on copies of the tail and slicer benches' decks with devices changed, which are not
kept in the project.

4.2 Weight
----------

The tail bench measures g_t with benches/tail_weight.sp. The deck holds the five even comparators
on one tail_eq: the even pair at code 83 and the error slicers about the one level (code 23, the
low and high slicers 8 codes either side) or about the zero level (code 143), with the pad behind
the driver's 40 ohm and rx_term and clk_gen's clocks. tail_eq's decisions and clocks are held, and
tail code 3 at pole code 7 (either decision) or code 0 sets the tail-node differential at 16 to 19
mV either way or within 0.8 mV of zero. Clocked, the network's branch switches put 4 to 5 mV of
their own on the node around each edge, with the sign of the held decision, and the flip points
then left one line (slopes of 0.61 and 0.95 below and above code 0 for the error slicer at the one
level at tt, in a design run), so the comparator does not weigh that part as the aperture reading
does. For each slicer and setting the pad is bisected in nine steps over ±40 mV about the slicer's
threshold, each step a transient whose decision at the second clk_even edge halves the interval.
The kicked input (input less threshold behind the cal muxes) and the tail-node differential are
read at the slicer's aperture after the clock crossing (23.4 / 33.3 / 17.7 ps, the drawn pair's),
and coeffshift.tail_weight fits the flip input against the tail. The data slicer's spread is its
g_t over the mean of the error slicer's at the one and zero levels, less one. The tail bench on
commit 8a437a4 (schematic) gave the following.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - g_t, data slicer, code 83
     - −0.820
     - −0.737
     - −0.609
   * - g_t, error slicer at the one level
     - −0.926
     - −1.152
     - −0.612
   * - g_t, error slicer at the zero level
     - −0.862
     - −0.974
     - −0.676
   * - spread of the data slicer against the error mean, % (within ±10)
     - −8.3
     - −30.7
     - −5.4
   * - largest distance of a flip point from the fitted line, mV
     - 0.64
     - 0.41
     - 0.26
   * - kick on te at the aperture, differential, mV (at most 2)
     - 1.93
     - 1.84
     - 1.33

The kick is read on a tail network at rest (code 0, clocks held) with all five even comparators
clocked and deciding alike, the pad switching between VDDQ and a zero level over ten clock
cycles. The amplitude that a comparator sees is |g_t| times the tail node's. With the tail
bench's node figures of the same runs, the least top amplitude is 32.5 / 18.9 / 28.1 mV at tt /
ss_hot / ff_cold (the data slicer each time) and the largest step 0.60 / 0.63 / 0.66 mV.

4.3 Clock to output and energy
------------------------------

The slicer bench on commit 8a437a4 (schematic) gives a clock to output of 181.6 ps at ss_hot
against 190.3 ps for main's schematic. The schematic slicer_pair carries no wiring, and the bench
refuses the drawn pair's netlist, which lacks auxp and auxn. A design run that added the pair, its
estimated wiring and the new widths to the drawn pair's extraction gave 253.9 ps at ss_hot: the
pair moves the pad-referred flip point from −2.8 to −7.6 mV through the drawing's unequal
couplings from dn and dp to the two inputs (0.56 and 0.12 fF against 0.17 and 0.72 fF), which
eats the 10 mV overdrive. With those four couplings made equal the same run gave 235.0 ps. Without
the wider tail and cross-coupled devices it gave 282.1 ps, and 249.6 ps with equal couplings.

The pair's share of the comparators' energy is the tail bench's kick run less the same run with
the pair's devices removed, scaled to seven comparators: 0.346 pJ/bit at tt on commit 8a437a4
(schematic). It includes the switches' gate charge through clk_gen. With tail_eq's 0.099 pJ/bit
the tail takes 0.44 pJ/bit. The aperture bench at tt on commit cd66fb9 (schematic) gave an even
aperture of 7.8 ps and a kick offset of −4.0 mV, and two trim samples at tt a residual of at most
2.5 mV.

4.4 Open points
---------------

- The data slicer's g_t is 31 % below the error slicers' mean at ss_hot. Part of it is the
  schematic: with the drawn pair's extraction and the pair added, the data slicer's g_t became
  −0.83 at ss_hot and −0.86 at tt, which leaves about −22 % at ss_hot.
- The amplitude at the comparator stops at 18.9 mV at ss_hot and 28.1 mV at ff_cold with the
  6-bit tail_eq, against 30. The logic's tail_code already has seven bits; a seventh bit in
  tail_eq doubles the top and keeps the step.
- The pair's 0.346 pJ/bit alone exceeds the tail's 0.3 pJ/bit. A larger swing on the tail node
  with a smaller pair would cut it, and the kick and the switches' clock load with it.
- g_t falls as comparators are added to a node: with 8 um regular-Vt switches the data slicer gave
  −0.79 with the pair alone on te and −0.58 with all five. The odd comparators, two on to_p and
  to_n, are not measured.
- The pair adds 14 um of gate to each comparator's clock (the switches and the wider tail),
  98 um over seven comparators. clk_gen's edge and energy rows are not rerun.
- The drawn pair is not redrawn. Until it is, every bench that simulates slicer_pair runs only
  with --schematic, and slicer_pair.toml's LVS and pair bench fail. The redraw must keep the
  couplings from dn and dp to the two inputs equal.
- g_t is measured over ±18 mV of tail-node differential; the full scale of 261 to 321 mV at the
  comparator is not checked for compression.
- g_t is read at the drawn pair's apertures, while the aperture bench gives 7.8 ps at tt for the
  schematic with the pair.
- The pair moves a comparator's pad-referred flip point by about −7 mV in a one-slicer design run,
  and differently for the error slicers, which carry wire estimates, than for the schematic pair,
  which carries none. The backend bench applies the even pair's trip point to the error slicers
  with 10 mV of overdrive, so at tt on commit f4d534f (schematic) one stream never changes and the
  bench stops, where main passes it. Calibration trims such offsets; the bench must find each
  slicer's own trip point, or the pair's pull on dn and dp at the clock edge must be made smaller.
- The lane bench stops on the drawn pair's node name it reads, so the lane has no figure with the
  pair. Its transient at tt, tail code 0, ran on the schematic in 353 CPU-s for 192 bits.
- Clocked at tail code 0, tail_eq's branch switches leave 4 to 5 mV on the tail node at the
  aperture with the sign of the decision, about 3 to 4 mV at the comparator.
