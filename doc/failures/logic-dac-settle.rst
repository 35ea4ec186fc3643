Logic: error thresholds still settling after a case switch
==========================================================

Each thr_dac drives R_T (5.7 kohm at tt) and 14.6 pF of decap, so its
output settles slowly against a word of 8 ns. At a case switch the error
slicers' centre code moves by up to one + zero + 2·h1, about 130 codes.
With 64-word case blocks and 8 dropped words, the samples kept in the first
part of every block were compared against thresholds still far from the
level of their case. Neither the model lane nor the logic bench's lane
modelled this, so both reported h1 settling that the receiver would not
reach.

The dac bench now steps one thr_dac of a slicer pair, loaded by its cal mux
and comparator input, from code 20 to 150 and back through its code bus
(schematic, ``benches/dac_step.sp``). The step down in code settles with a
single time constant. The step up overshoots and recovers with a slower
time constant of its own, which points at the bias (nbias) recovering from
the current step. The figures went into dac.json at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - dac bench, schematic
     - tt
     - ss_hot
     - ff_cold
   * - time constant, ns
     - 83.3
     - 113.7
     - 60.9
   * - overshoot after a step up, fraction, ns
     - 0.239, 207
     - 0.239, 311
     - 0.264, 136
   * - within half an LSB after 130 codes, ns
     - 855
     - 1,283
     - 572

The model lane (``coeffshift.lane``) now follows every threshold code with
that response bit by bit, in training.py and in the logic bench alike, and
training.py takes the logic's own latencies. On the block runs of each
corner (model, tests/cases/corner_*) the h1 figures are the following.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - h1 error, LSB / settling, words
     - tt
     - ss_hot
     - ff_cold
   * - 64-word blocks, 8 dropped, instant DAC
     - 1.08 / 8,237
     - 0.87 / 478
     - 0.87 / 202
   * - 64-word blocks, 8 dropped, measured settling
     - 4.92 / 24,557
     - 7.71 / 24,575
     - 3.14 / 24,537
   * - 256-word blocks, 96 dropped, measured settling
     - 1.08 / 8,160
     - 1.13 / 952
     - 0.87 / 888
   * - the same, trained by coeffshift_ctrl (``train --logic``)
     - 1.08 / 8,412
     - 0.87 / 956
     - 0.87 / 885

Case blocks are now a register, BLOCK, of 256 words by default, and DROP
holds up to 255 words with 96 by default, in the RTL and in lms.py. The
first kept sample comes 89 words (712 ns) after the new codes reach the
DACs. Its error thresholds are then within 0.39, 1.53 and 0.07 LSB of their
codes at tt, ss_hot and ff_cold (model), and at ss_hot most of that is the
overshoot's tail. Every 16 consecutive kept words still see all 127 PRBS7 phases at
their even positions. The training lengths (8,192 and 16,384 words) were
left as they were, since h1 settles within 20,000 words at every corner.

The same settling broke the calibration in the logic bench. With the
settle of 16 words (128 ns) after every trim step, the run at tt ended with
12 failed checks of 132, eleven of them trims. Every trained case trimmed
three or four data slicers a code off the crossing with no offset (op by
two codes at ss_hot),
and the offset sets and the cal_fail case missed by a code, most of them
data slicers whose codes had just come back from being parked at 0 or 255.
The settle register (SCAN bits 15:8) now resets to 64 words (512 ns), and
the same bench then passes all 132 checks in 16 cases over 256,160 words.
The twelfth check was the random-decision case meant to drive h1 into the
top of its field, which no longer got there with 256-word blocks. It now
writes BLOCK to 64, which also exercises the register.
