Lane: margin read on a kicked node
==================================

The first lane read its margin and its error-bit check on the +h1 slicer's single-ended input
(xeven.in_p) at the clk_even crossing, against the DAC node thr_p. The comparator kicks that
input. In the whole run at ff_cold it had already fallen 20 mV at the crossing and fell 190 mV
within 25 ps, while thr_p moved 2 mV. The lane read 63.2 mV against the model's 90.8 mV (43.5 %),
and the DR-1 check counted 2 and 4 error bits off their even bit at ss_hot and ff_cold.

Cause. In the median over 75 clk_even edges at ff_cold, in_p and its threshold-side twin ref_p
fall together (−28 and −28 mV at the crossing, −170 and −167 mV 20 ps later), so the kick is
nearly common mode at the comparator. The single-ended reading was wrong and the comparator was
not.

Fix.

1. An aperture bench finds each slicer's sampling instant after its clock crossing from ramps on
   the pad moved across the clock edge, with clk_gen, the cal muxes, the DACs and every slicer on
   the pad as in the lane: 20.0, 28.0 and 12.1 ps at tt, ss_hot and ff_cold.
2. The lane reads the comparator's differential input (in_p − ref_p, in_n − ref_n, and in_c −
   ref_c for the DR-1 check) at that instant, and the model samples its pulse response there.
3. At the aperture the kicked differential is 0.86 times the undisturbed one at every corner,
   shifted by −2.7 to −2.9 mV by the pad's share of the kick. The aperture bench fits that gain
   and shift, and the model applies them to its margin. Without them the ff_cold margins would
   still have disagreed by 28 %.

The pad's own kick at the aperture is −8.7 to −9.7 mV. It enters the signal side only, and the
ramps see it as an input offset of −4.3 to −5.6 mV, which calibration on VCAL does not see, so a
project row holds it within 8 mV.

With these changes the lane compared 144 PRBS7 bits (192 simulated) at each corner without error,
and the DR-1 check found no error bit off its even bit. The inner margin read 75.4 / 82.7 / 70.7
mV at tt / ss_hot / ff_cold on the comparator input against the model's 78.2 / 84.7 / 75.0 mV
(3.7 / 2.3 / 6.1 %), where in_p against thr_p at the same instant read −23.5 / −13.0 / −36.8 mV.
