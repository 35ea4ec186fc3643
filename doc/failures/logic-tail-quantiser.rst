Logic: Q(x) of the tail in the stage of |x|
===========================================

The first flow run with coeffshift_tail in rtl/ (signoff bench flow on 7c8ec33, four threads,
684 s of wall time and 1,875 CPU-s) routed with no violation and met hold at both corners, but
left −0.223 ns of setup slack at ss_100C_1v60 against the project's 0.3 ns. The three worst
endpoints were tail.q_shift bits 1 to 3, from tail.x_value[0]: one stage negated x, found the
leading one of |x| and its rounding bit, and added TAIL_STEP + exp to q, 7.0 ns of logic behind
0.8 ns of clock to output. The next endpoint, lms.vref[11], had −0.050 ns, and every other
endpoint of the tail had 0.597 ns or more.

|x|, the update's direction and TAIL_STEP + exp are now registered in a stage of their own, and
Q(x) with the step's exponent takes the next, so the tail's pipeline after the LMS's stage 1 has
five stages and the amplitude lands seven cycles after the word. The logic bench's replay against
tail_lms.py still finds every word equal.

The flow run on 342f76d gave 2.742 ns at the quantiser's endpoints and 0.644 ns at the tail's
worst (the amplitude). Its slow-corner miss, −0.572 ns, lay wholly in the LMS, which had changed
to the summed word update in between.
