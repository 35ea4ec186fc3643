LMS: one kept sample a word biases h1 on PRBS7
==============================================

Failure. With one update a word taken from the last kept sample of the word (DR-51, DR-56), the
logic bench (``signoff sim`` of bench rtl on branch lms-word at 6c544b8) gave 16 failed checks of
214. In all seven trained cases h1 ended 2.33 to 2.93 LSB from the first post-cursor and never
stayed within 2 LSB (corner_tt 2.57, corner_ss_hot 2.93, corner_ff_cold 2.71 against 1.57, 0.93
and 0.71 with every sample), and Vref missed its 2 LSB in term48 (7.19 mV) and mid40 (6.64 mV).
The logic and lms.py still agreed on every adapted word.

Cause. Which sample of a word is the last one kept depends on the bits after it, and PRBS7
(x^7 + x^6 + 1) ties those bits to the bits before it. In the cases after a zero the bit two
before the chosen sample averages +0.27 (one level) and +0.36 (zero level) instead of 0, so h2
leaks into the error and pulls h1 down and Vref up. The model's training on the three corner
cases gave a mean h1 code error of −1.65 / −2.33 / −1.65 LSB at tt / ss_hot / ff_cold with the
last sample, −1.01 / −0.94 / −0.95 with the first, and −0.51 / −0.03 / −0.08 with every sample.
Any rule that chooses a sample by reading the word's other bits skews some lag on PRBS7, and a
slot fixed in advance keeps only about 0.25 samples a word.

Fix. The word's kept samples are summed and the sum is added once a word: h1 moves by
s·S·2^k, the case's level by S·2^k, and Vref rebalances once by D′/2 truncated toward zero, so
one − zero stays within ±2^k. No sample is chosen, so no bit
is skewed, and each accumulator still takes one add and one limit test a clock. The tail's
amplitude, which needs one regressor a word, keeps the last kept sample. The logic bench on
the summed rule (``signoff sim`` of bench rtl at ff07cdc) gave 0 failed checks of 214, with h1
1.57 / 0.93 / 0.71 LSB from the post-cursor in the three corner cases, and the model's mean h1
code error fell to −0.50 / +0.09 / −0.05 LSB. The sum is then quantised to the nearest power of
two (The Log-Log LMS Algorithm, section 2.1, equation (5)), so each update again adds a word with
one set bit (DR-66). That logic is not in rtl/ yet: its stage 1 misses the flow's slow setup room
(doc/failures/flow-tail-setup.rst), and rtl/ keeps the closed-form LMS of 0108111.
