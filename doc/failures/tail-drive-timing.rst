Tail: h2 short at the buffered node
===================================

With the drive of doc/failures/tail-drive-entry.rst and the capacitance split of
doc/failures/tail-lsb-corners.rst, the tail bench (schematic, tail code 32) gave a kernel error of
3.57 / 4.05 / 3.69 mV at tt / ss_hot / ff_cold, and 3.88 / 4.21 / 3.92 mV in the network's final
form (32 fF on codes 3 and 7, one pole fitted to both halves), against 2 mV (tail_response_error,
in signoff/pending).

The kernel's early taps are short against its late decay. Fitted on both halves' samples at pole
code 3 (tt), the taps run 18.6, 13.1, 9.2, 5.8, 3.5 and 1.9 mV, ratios of 0.70 falling to 0.58,
the RC's own pole, so h2 is a third short of the decay that the later taps extrapolate to, as a
delay of about 140 ps would make it. The change of side is centred 14 ps after the sampling
instant and the followers lag about 50 ps.

Cause, not confirmed. The branch that turns off still conducts through its decision pair, so its
node falls from about 1.05 V to the common source and gives the current source about 0.9 fC, which
the branch that turns on then does not draw from the RC, some 55 ps at tail code 32 and more at
lower codes.

Tried and not kept, with the error at tt / ss_hot / ff_cold where run:

- Followers at twice the current: 3.57 to 3.22 mV at tt for 0.07 pJ/bit more.
- A second branch switch under each decision pair, so both of a branch's nodes float at their
  working levels while it is off: 4.34 mV at tt, amplitude at tail code 63 down from 39.0 to
  31.2 mV.
- A slower fall of the branch clocks (NMOS of 0.5 um length): the end of the entry moved to 98.9
  ps at ss_hot against 70.
- An equaliser across each idle decision pair, on while its branch is off: it removed the 2.6 mV
  that a decision's change put on the RC before its entry, and the taps from k = 3 on followed the
  RC's pole, but it gave 2.40 / 11.7 / 3.45 mV, with an unexplained tap of about 1 mV at k = 1 at
  pole code 7 and ss_hot.
