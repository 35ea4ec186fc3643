Logic: first trim count while the DAC overshoots
================================================

When a data slicer comes under trim, its code steps to Vref + trim from the
value it had before: op from 0, where it was parked during en's trim, on from
0 at the start of op's trim, and ep from Vref − h1 at the start of
calibration. The settle of 64 words began at that step, but about 8 of those
words are loop latency, so the first counted word was decided about 56 words
(448 ns) after it. A step up in code overshoots and recovers with the DAC's
slow tail, and the model lane on the corner cases' dac.json puts the
threshold of a step from 0 to 98 still 3.16 LSB past its code at that word at
ss_hot (2.18 at tt, 0.92 at ff_cold). The first count read high, the
direction was set down, and the trim stopped at 0.

The logic bench with the first settle held at 64 words showed it on two of
twelve new calibration cases at ss_hot. With op at +2 LSB, op trimmed to 0
against 2 from calibrate(), 2.0 LSB off its crossing. With the DR-2 split
offsets, op trimmed to 0 against 1 (1.05 LSB) and ep to 3 against 2.

Discarding the first count and taking the direction from the second was not
taken, because the second count starts about 124 words after the step, where
the model still has the threshold 1.07 LSB past its code at ss_hot. The
first count of each slicer now waits its own settle, register CAL_SETTLE,
256 words by default (2.05 µs). Its first word then comes about 248 words
after the step, where the error is 0.04 LSB for the step from 0 to 98 and
0.11 LSB for a full-scale step at ss_hot. The same bench then trims every
slicer of those cases, and of the DR-2 sets at tt, ss_hot and ff_cold, within
1 LSB of calibrate()'s trim. The default rests on the DAC tails in the corner
cases' dac.json (311 ns and a fraction of 0.239 at ss_hot).

The current-steering thr_dac has no such tail. Its step settles with a
single time constant (112 ns at ss_hot), so a first count after the ordinary
settle sees op's threshold still 1.6 to 1.2 LSB above its code after the step
from 0, on the side of zeros. None of the calibration cases had an offset
that this lag could turn, and the logic bench passed with the first settle
held at 64 words. A case with op at −1.2 LSB on the ss_hot block run now
shows it: op trims to 0 with that settle, 1.2 LSB off its crossing, and to
−1 (0.20 LSB) with CAL_SETTLE.
