Logic: error thresholds still settling after a case switch
==========================================================

Each thr_dac drives R_T (5.7 kohm at tt) and 14.6 pF of decap, so its output settles slowly
against a word of 8 ns. At a case switch the error slicers' centre code moves by up to one + zero
+ 2·h1, about 130 codes. With 64-word case blocks and 8 dropped words, the samples kept early in
every block were compared against thresholds still far from their case's level. Neither the model
lane nor the logic bench's lane modelled this, so both reported h1 settling that the receiver
would not reach.

The dac bench's step run (``benches/dac_step.sp``, one thr_dac of a slicer pair stepped from code
20 to 150 and back, schematic) gave a time constant of 83.3 / 113.7 / 60.9 ns at tt / ss_hot /
ff_cold, an overshoot after a step up of 0.239 / 0.239 / 0.264 of the step recovering in 207 /
311 / 136 ns, and 855 / 1,283 / 572 ns to settle within half an LSB. The model lane
(``coeffshift.lane``) now follows every threshold code with that response bit by bit, and
training.py takes the logic's own latencies. On the block runs of each corner the h1 error and
settling at tt / ss_hot / ff_cold were these.

- 64-word blocks, 8 dropped, instant DAC: 1.08 / 0.87 / 0.87 LSB, 8,237 / 478 / 202 words.
- The same with the measured settling: 4.92 / 7.71 / 3.14 LSB, 24,557 / 24,575 / 24,537 words.
- 256-word blocks, 96 dropped: 1.08 / 1.13 / 0.87 LSB, 8,160 / 952 / 888 words.
- The same trained by coeffshift_ctrl (``train --logic``): 1.08 / 0.87 / 0.87 LSB, 8,412 / 956 /
  885 words.

Case blocks are now a register, BLOCK, of 256 words by default, and DROP holds up to 255 words
with 96 by default, in the RTL and in lms.py. The first kept sample comes 89 words (712 ns) after
the new codes reach the DACs, when the error thresholds are within 0.39, 1.53 and 0.07 LSB of
their codes (model), most of it at ss_hot the overshoot's tail. Every 16 consecutive kept words
still see all 127 PRBS7 phases at their even positions. The random-decision case that drives h1
into the top of its field writes BLOCK to 64, which also exercises the register.
