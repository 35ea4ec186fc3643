Lane: one decision point for every slicer
=========================================

The lane's figures measured each comparator input from three different points. The inner margin
took zero on the kicked differential input as the data slicers' decision point, the DR-1 check took
the centre comparator's kicked shift, and the model's margin took zero on its own kicked input. None
of them counted the comparator's own input offset, which the aperture bench measures from the same
ramps as the kicked gain and shift. At tt the centre comparator's offset is +1.59 mV, against the
2 mV band of the DR-1 check.

Cause. The aperture bench fits the kicked input D = g·x + d against the undisturbed input x, and
its flips give the offset o at which the comparator turns, x + o = 0. On the kicked input that is
D = d − g·o, and not d or zero.

Fix. ``coeffshift.aperture.Comparator`` holds g, d and o of one slicer from the aperture run of the
same corner, and its distance from the decision point d − g·o is what the lane's margin (ep after
a one, en after a zero), the DR-1 check (ec) and the model's margin all measure. A record without
the offsets fails.

The lane work folders of the sign-off run of 56225c0 (lane bench, drawn slicer pair extracted,
144 bits compared at each corner, no bit error) were read again by ``benches/lane_figures.py`` and
the model's margin recomputed from the same codes, bits and aperture record. The old code gives
back the run's own figures exactly. The decision points of that run are given first, in mV on the
kicked input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Decision point, mV
     - tt
     - ss_hot
     - ff_cold
   * - ep and en, before (zero)
     - 0
     - 0
     - 0
   * - ep and en, after
     - −2.95
     - −3.79
     - −3.12
   * - ec, before (kicked shift)
     - −2.51
     - −3.38
     - −2.45
   * - ec, after
     - −3.91
     - −4.13
     - −5.04

The lane's figures before and after follow.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
     - ff_cold before
     - ff_cold after
   * - vmargin_mv
     - 75.17
     - 78.12
     - 85.75
     - 89.55
     - 71.07
     - 74.19
   * - model_vmargin_mv
     - 76.91
     - 79.86
     - 87.41
     - 91.20
     - 72.46
     - 75.58
   * - margin_agreement_pct
     - 2.31
     - 2.22
     - 1.94
     - 1.85
     - 1.96
     - 1.87
   * - err_alignment_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The lane bench with this change at each corner (``signoff sim`` of lane) trained the same codes,
wrote a lane.dat identical to that of the sign-off run and printed the figures after the change
above, in 1229.7, 1159.5 and 1191.1 CPU-s at tt, ss_hot and ff_cold against 1286.7, 1221.3 and
1422.0 in the sign-off run, on a machine shared with other work.

The worst bit is a one at every corner, so the margin rose by the data slicers' decision point.
The open row tail_vmargin reads the same figure, which therefore rises by the definition alone
(89.55 mV at ss_hot against its 90 mV).
At ss_hot one centre sample lies between the old and the new point, within the 2 mV band of
both, so it is left out before and after. No checked error bit changed its verdict. Reading a lane folder takes 3.0 CPU-s before and
after, and the transient is not touched.
