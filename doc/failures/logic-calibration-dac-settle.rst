Logic: calibration settle shorter than the DAC's
================================================

With the measured thr_dac settling in the logic bench's lane (doc/failures/logic-dac-settle.rst)
and the settle of 16 words (128 ns) after every trim step, the bench at tt ended with 12 failed
checks of 132, eleven of them trims. Every trained case trimmed three or four data slicers a code
off the crossing with no offset (op by two codes at ss_hot), and the offset sets and the cal_fail
case missed by a code, most of them on data slicers whose codes had just come back from being
parked at 0 or 255.

Cause. A trim step was counted before the DAC had settled, whose time constant is 83 to 114 ns and
which needs up to 1.3 µs after a large step.

Fix. The settle register (SCAN bits 15:8) now resets to 64 words (512 ns). The same bench then
passed all 132 checks in 16 cases over 256,160 words.
