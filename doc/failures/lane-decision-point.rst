Lane: one decision point for every slicer
=========================================

The lane's figures measured each comparator input from three different points. The inner margin
took zero on the kicked differential input as the data slicers' decision point, the DR-1 check
took the centre comparator's kicked shift, and the model's margin took zero on its own kicked
input. None counted the comparator's own input offset, which the aperture bench measures from the
same ramps as the kicked gain and shift. At tt the centre comparator's offset is +1.59 mV,
against the 2 mV band of the DR-1 check.

Cause. The aperture bench fits the kicked input D = g·x + d against the undisturbed input x, and
its flips give the offset o at which the comparator turns, x + o = 0. On the kicked input that is
D = d − g·o, and not d or zero.

Fix. ``coeffshift.aperture.Comparator`` holds g, d and o of one slicer from the aperture run of
the same corner, and its distance from the decision point d − g·o is what the lane's margin (ep
after a one, en after a zero), the DR-1 check (ec) and the model's margin all measure. A record
without the offsets fails.

Run. The lane folders of the sign-off run of 56225c0 (drawn pair extracted, 144 bits compared at
each corner, no bit error) were read again by ``benches/lane_figures.py``, the old code giving
back the run's own figures exactly. In mV on the kicked input at tt / ss_hot / ff_cold, the ep
and en decision point moved from 0 to −2.95 / −3.79 / −3.12 and ec from −2.51 / −3.38 / −2.45 to
−3.91 / −4.13 / −5.04. The figures before and after were these.

- vmargin_mv 75.17 / 85.75 / 71.07 before, 78.12 / 89.55 / 74.19 after.
- model_vmargin_mv 76.91 / 87.41 / 72.46 before, 79.86 / 91.20 / 75.58 after.
- margin_agreement_pct 2.31 / 1.94 / 1.96 before, 2.22 / 1.85 / 1.87 after.
- err_alignment_errors 0 at every corner before and after.

The lane bench with the change (``signoff sim`` of lane) trained the same codes, wrote a lane.dat
identical to the sign-off run's and printed the figures after. The worst bit is a one at every
corner, so the margin rose by the data slicers' decision point, and tail_vmargin, which reads the
same figure, rises by the definition alone. At ss_hot one centre sample lies between the old and
new points, within the 2 mV band of both, and is left out before and after.
