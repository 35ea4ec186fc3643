Tail: the series-resistor summing on the threshold side
=======================================================

The tail was to reach each comparator through a kit resistor R_s between
the thr_dac node and the threshold's cal mux, with a small differential
transconductor per comparator driving +I into the node between R_s and the
mux and -I into the thr node, so that the comparator sees thr + I R_s. A
full scale of 60 mV needs I R_s = 60 mV. The summing was not built, for the
three reasons below, and tail_eq stops at one buffered node per half.

Kick
----

A one-slicer schematic deck at ss_hot (pad from 40 ohm with the termination
and 220 fF, thr_dac at code 83, clk_gen edges of 60 ps, a slow ramp on the
pad, not kept in the project) read the comparator's trip point against the
thr node with R_s and a capacitor C_m from the summing node to vddq, and no
transconductor. The following table gives the trip points.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - R_s, C_m
     - trip point, mV
     - note
   * - 0
     - +1.7
     - as today
   * - 2 kohm, 20 fF
     - +3.7
     -
   * - 3 kohm, 1 fF
     - +1.7
     - only the mux junctions and the comparator input on the node
   * - 3 kohm, 20 fF
     - beyond +20
     - the node sits 48 mV above thr just before each clock edge
   * - 3 kohm, 300 fF
     - beyond +20
     -
   * - 3 kohm, 1 pF
     - about +8.5
     -
   * - 3 kohm, 3 pF
     - about +3.7
     -
   * - 5 or 8 kohm, 1 or 50 fF
     - beyond +20
     -

The comparator draws about 20 fC from its threshold side at the clock edge
and returns it at precharge. Behind R_s that charge leaves a sawtooth on the
summing node which has not decayed by the next edge once R_s C is more than
about 150 ps, and the node then carries a static offset that the ramp reads
as a shift of the trip point. Only R_s of 2 kohm or less with no added
capacitance, or several pF on the node, keep the shift within a few mV.
Several pF would have to move with the tail every UI, which costs hundreds
of uA.

Headroom
--------

Both signs of I need a source into a node near VDDQ. The high error slicer
sits at the one level plus 24 mV, about 46 mV below VDDQ at the expected
levels of the budget, and the tail lifts it further. No PMOS source from
vdd stays in saturation there. An NMOS pair that only sinks draws its
common-mode current 2 I_0 through R_T, which shifts every threshold by
2 I_0 R_T, 228 mV at I_0 = 20 uA.

Energy
------

With R_s at 2 kohm, 60 mV needs 30 uA of signal current a comparator, so at
least 60 uA of class-A bias, and 420 uA for seven comparators, about 0.38
pJ/bit against the tail's budget of 0.3 pJ/bit.

What stays open
---------------

tail_eq (the RC, its drive and the buffers) is built and measured by the
tail bench. slicer_pair, err_slicers and rx_lane are unchanged. The kick of
the comparators on the tail node, the slicers' kicked offset and clock to
output with the tail, and tail_vmargin cannot be measured until a summing
placement that meets the kick, headroom and energy together is found and
reviewed.

Placement study
---------------

Five placements of the summing were compared with the constraints that
any of them must meet: the kick of the comparators on the tail node at the
aperture within 2 mV, the slicer's kicked offset within +-8 mV and its
clock to output within 250 ps at ss_hot, the trim residual held, the
thresholds within about 46 mV of VDDQ (the high error slicer), a full scale
a/(1-r) of at least 60 mV at the comparator with steps of at most 1 mV, and
at most 0.3 pJ/bit at tt for the whole tail, buffers included. The even
half carries five comparators and the odd half two. None of the five meets
every constraint, as shown below.

Deck and readings
~~~~~~~~~~~~~~~~~

The simulated figures come from one-slicer schematic decks at tt and
ss_hot, which are not kept in the project. Each holds one strongarm_core
with its sr_latch_core, thr_dac_core at code 83 from bias_gen, a
cal_mux_core on each input, the pad driven from 40 ohm with rx_term and 220
fF, and a clock of 60 ps edges through 50 ohm (not clk_gen). Where the
tail is used, the RC is stood in for by a source behind 5 kohm and 110 fF,
followed by tail_eq's own source followers. Three readings are taken.

- The trip point is read with a slow ramp on the pad (0.8 mV a clock at
  the pad) as the pad's distance from the threshold side's operating
  point, at the clock edge where the latch first flips.
- The kick is the change of a node from 20 ps before the clock crossing to
  25 ps after it (the slicer's aperture is 23 to 33 ps after clk_even),
  and its peak to peak over a clock cycle.
- Clock to output is read at 10 mV on either side of the trip point, from
  the clock's crossing to the latch output's crossing. The deck's clock is
  not clk_gen's, so only the change between placements counts.

Each trip-point run costs about 20 CPU-s and each operating-point run
about 2 CPU-s. The trim residual needs the trim bench on a built circuit
and was not run for any placement.

Held by capacitance
~~~~~~~~~~~~~~~~~~~

The following table gives the kick and the trip point with today's
threshold node and with smaller decaps in place of its 14.6 pF, with no
tail.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - decap on thr
     - kick at the aperture, mV (tt / ss_hot)
     - kick peak to peak, mV (tt / ss_hot)
     - trip point, mV (tt / ss_hot)
   * - 14.6 pF, as today
     - -0.20 / -0.11
     - 1.34 / 1.12
     - +2.0 / +1.3
   * - 7.3 pF
     - -0.39 / -0.22
     - 2.64 / 2.21
     - +2.0 / +2.2
   * - 3.65 pF
     - -0.78 / -0.44
     - 5.15 / 4.31
     - +3.6 / +3.0
   * - 1.83 pF
     - -1.53 / -0.86
     - 9.88 / 8.28
     - +6.0 / +4.8

The comparator draws about 20 fC a clock edge (1.34 mV on 14.6 pF), of
which only about 3 fC has moved by the aperture. Read across the aperture,
2 mV needs about 1.4 pF on the node. Read as the whole charge over the
capacitance, as in DR-40, it needs about 10 pF. A node of 2 to 4 pF keeps
the trip point within 2 to 4 mV of today's.

Every capacitance that holds the kick must move with the tail, and the
tail changes by a(x(n) - x(n-2)) between two samples of one half. With
random data and the trained taps (a = 10 / 12.5 / 20 mV and
r = 0.77 / 0.76 / 0.41 at tt / ss_hot / ff_cold), its mean magnitude is
11.6 / 14.5 / 23.0 mV over two UI and 10.0 / 12.5 / 20.0 mV over one UI.
A driver that draws charge from the 1.8 V supply only to lift the node,
and draws no bias, still spends C times the mean step times 1.8 V over two
per step. For seven comparators with C on each, that is
7 C (11.6 mV)(1.8 V)/4 a bit at tt, or 0.037 pJ/bit for every pF.

Held by resistance
~~~~~~~~~~~~~~~~~~

The series-resistor placement was rebuilt in the deck with R_s of 2 kohm
between thr and the summing node m ahead of the threshold's cal mux, and an
NMOS pair of 10 um devices (or 4 um with a cascode on the drain at m) on the
followers' outputs te_p and te_n. Its tail current of about 40 uA is
mirrored from nbias. One drain sinks from m and the other from vddq. The
following table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - tt
     - ss_hot
   * - trip point against m, pair without cascode, mV
     - -6.0
     - -5.6
   * - trip point against m, pair with cascode, mV
     - -10.8
     - -10.0
   * - kick on te_p at the aperture, without cascode, mV
     - -2.95
     - -1.91
   * - kick on te_p at the aperture, with cascode, mV
     - -0.016
     - -0.006
   * - kick on m, peak to peak, with cascode, mV
     - 176
     - 145
   * - clock to output at 10 mV, today and with cascode (rise), ps
     -
     - 172, 176
   * - clock to output at 10 mV, today and with cascode (fall), ps
     -
     - 152, 157
   * - m against the RC node, 4.5 ns after a 20 mV step
     - -0.43
     - -0.31
   * - m against the RC node, operating points
     - -1.43
     - -1.19
   * - m at thr_dac code 0 with no tail, below VDDQ, mV
     - 151
     - 156
   * - pair current, uA
     - 39.8
     - 35.8

Holding the kick by a resistance moves the trip point from today's by 6.9
to 8.0 mV without the cascode and by 11.3 to 12.8 mV with it. The deck's
reading is not the aperture bench's, but added to the +h1 slicer's offset
at its aperture (-0.79 / 0.01 mV) such a shift would leave the +-8 mV
budget at tt, and at both corners with the cascode. Clock to output gains 4
to 5 ps, where the drawn slicer has 4.3 ps left. The cascode keeps the kick
off the tail node. The gain at DC is 3.3 to 3.9 times the gain over a few
UI, because the current that m sinks also flows through R_T and moves thr
with thr_dac's time constant of 87 ns. At the trained taps that slow part
wanders by 6.5 / 7.8 / 5.1 mV rms (a first-order estimate over random data
at tt / ss_hot / ff_cold). Taking the other drain from thr instead of vddq
keeps the current through R_T constant, but the whole pair current then
flows through R_T, and with 60 uA the highest threshold falls to about 400
mV below VDDQ. With one drain at vddq, the pair's standing current already
puts m 151 / 156 mV below VDDQ at code 0 with 40 uA, and about 230 mV with
the 60 uA that a full scale of 60 mV across 2 kohm needs. At 40 uA the full
scale stops at about 40 mV, and the amplitude at tail code 63 would be
about 19 mV against the 39.6 mV differential that the tail bench reads on
te_p and te_n at tt.

Placements
~~~~~~~~~~

The following table gives each constraint's figure for each placement,
marked (est.) where it is estimated and (sim.) where it comes from the
decks above. Energies are at tt and the trained taps. tail_eq itself takes
0.0985 pJ/bit, of which its four followers take about 0.048.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - placement
     - kick on the tail node
     - slicer offset and clock to output
     - headroom
     - full scale and step
     - energy, pJ/bit
     - outcome
   * - 1. one buffered node a half as the return of every R_T and decap
     - 100 fC on 76 pF, 1.3 mV peak to peak (est.)
     - as today (est.)
     - fails: the node sits within the full scale of VDDQ and must source
       about 13 mA at each step (est.)
     - met
     - 0.96 with an ideal driver (76.3 and 30.5 pF, 10 mV a UI). A class-A
       driver of 1.3 ohm, for a settling of 100 ps, takes about 12 (est.)
     - energy and headroom fail
   * - 2. a PMOS follower a comparator with a resistor load to VDDQ, tail
       at its gate
     - -16.9 mV on the gate at the aperture, 46 mV peak to peak, at tt
       (sim.)
     - trip point -18.8 mV at tt and beyond -20 mV at ss_hot (sim.)
     - fails: gain 0.39 / 0.34 at 46 mV below VDDQ (sim.). An NMOS follower
       needs its gate above VDDQ and a current-source load has no room
       (est.)
     - gain 0.72 / 0.70 at 250 mV below VDDQ (sim.)
     - 0.27 to 0.52 with fixed loads, about 0.15 to 0.2 with a load
       switched with the threshold's range (est.). 10 to 17 uA a
       comparator (sim.)
     - kick, offset and headroom fail
   * - 3a. R_s of 2 kohm and a pair a comparator
     - 0.02 mV with cascode (sim.)
     - trip point 6.9 to 12.8 mV off, clock to output +4 to +5 ps at
       ss_hot (sim.)
     - 151 / 156 mV at 40 uA (sim.), about 230 mV at 60 uA (est.)
     - 40 mV at 40 uA (est.). The gain at DC is 3.3 to 3.9 times that
       over a few UI (sim.)
     - 0.38 for 60 uA a comparator, plus tail_eq (est.)
     - headroom, offset, response and energy fail
   * - 3b. a decap of 1.8 to 3.6 pF a comparator, moved by a driver
     - 0.8 to 1.5 mV across the aperture, 5 to 10 mV peak to peak (sim.)
     - trip point 1.6 to 4.0 mV off (sim.)
     - as 1 (est.)
     - met
     - 0.07 to 0.13 with an ideal driver. Settling within a UI needs 50
       ohm and about 1 mA a comparator, about 6 (est.)
     - energy fails
   * - 4. charge-mode summing a comparator
     - -1.58 / -0.89 mV across the aperture (sim.)
     - trip point +1.2 / +1.3 mV and clock to output 171 / 153 ps (rise /
       fall) at ss_hot, as today (sim.). Switch charge holds the node 15 to
       16 mV above thr (sim.)
     - met: the node is passive and moves both ways (est.)
     - 9.2 mV a unit decision, decay 0.54 a sample at tt (sim.)
     - about 1.5: 0.36 pJ a sample for the switch gates and 0.06 for the
       plates, a comparator (sim.)
     - energy fails

Placement 2 was simulated with a 20 um PMOS follower in its own well,
its load a res_high_po from VDDQ sized for 250 mV (about 15 kohm) or for 46
mV (about 4.4 kohm) below VDDQ, and its gate fed from a stand-in source
behind 5 kohm and 50 fF. Its gate-source capacitance carries the
comparator's kick to the gate, where the tail is summed, and its output
of about 4 kohm moves the trip point by about 21 mV.

Placement 4 keeps a node of 1.83 pF behind each threshold's cal mux. Once
a sample of its half, a capacitor of 1.25 pF is reset to thr_dac's node
while the comparator evaluates, receives charge for d(n-2) and r d(n-3)
from 17 and 13 fF capacitors whose plates inverters switch, and is then
shared with the held node late in precharge, which gives the decay r
squared (r = 0.77). It replaces the RC and its followers and draws no bias.
It was simulated in the same deck, with the decisions and the switch phases
as stand-in sources, at tt and ss_hot. Because the node is restored from
thr at every share, the kick leaves no residue and the trip point is
today's. The switches set the energy. With 1 um PMOS switches the tail
decayed by only 0.92 a sample instead of 0.59, and the 60 um switches that
settle within the phases take about 0.36 pJ of gate charge a sample, so
about 1.5 pJ/bit for seven comparators. Their charge also holds the node
15 to 16 mV above thr. The injected charge alone (about 54 fC a sample at
a = 10 mV, returned to zero every sample) would cost about 0.34 pJ/bit.

Outcome
~~~~~~~

No placement meets every constraint. With the kick held, the energy
cannot be met together with the others. Where the kick is held by
capacitance, that capacitance has to move with the tail. A driver that
settles within a UI costs several times 0.3 pJ/bit, and the charge-mode
placement, which needs no bias, took about 1.5 pJ/bit in its switches.
Where the kick is held by resistance, the headroom near VDDQ cannot be met
together with the full scale, because the standing current that gives a
class-A swing of 60 mV flows through a resistor from VDDQ. The slicer's
trip point then also moves by 7 to 21 mV, and a follower carries the kick
to the tail's own node.

Placement 4 is recommended for the next study. It is the only placement
that met the kick, the trip point, clock to output, the headroom and a
working tail kernel in the deck, and energy is the one constraint that it
was seen to miss. Its full scale, amplitude steps and pole range were not
run. Its open risks are these.

- Its energy was 1.5 pJ/bit in the deck against 0.3, nearly all of it the
  switches' gate charge. The 60 um switches that settle 1.25 pF within
  the phases have about 55 fF of gate, a twentieth of what they settle, so
  each switch costs about C VDD squared over 20 a toggle. A held node of 1
  pF with 0.7 pF shared, windows of about 400 ps and switches sized for
  that settling are estimated at about 0.6 pJ/bit, still over the budget, and
  1 pF puts about 2.8 mV of kick across the aperture at tt. A small bucket
  capacitor for the injection, with the decay made by a timed switch to
  thr, is estimated at 0.4 to 0.9 pJ/bit.
- The decay by sharing needs a shared capacitance of C_h (1/r squared - 1),
  which is 7 times the held node at r = 0.35, so the low pole codes need a
  timed switch or several shares instead.
- The switch charge holds the node 15 to 16 mV above thr. Calibration sees
  it through the same cal mux, so trim should take it, but the trim bench
  must show the residual.
- The share phase must stay after the comparator's return of its kick at
  precharge, or the kick enters the stored tail value.
- tail_code and pole_code become capacitor arrays on every comparator, and
  the RC and followers of tail_eq go.
- The kick row must state whether it is read across the aperture (about
  1.4 pF for 2 mV) or as the whole charge (about 10 pF).

No product circuit in circuits/ was changed. tail_eq, slicer_pair,
err_slicers and rx_lane are as before, and tail_vmargin stays open.
