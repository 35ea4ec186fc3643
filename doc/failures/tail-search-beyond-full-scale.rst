Tail: the pole search with a tail beyond full scale
===================================================

Failure. On tail_full, a tail of 90 mV at pole code 0 (r = 0.11), beyond the 127 codes of every
pole code, the pole search keeps pole code 2 and the amplitude ends at tail code 94 with the logic
bench's short adaptations and at 97 with both adaptations at their reset lengths, rather than at
its top (bench rtl on b16cb6b, cases tail_beyond_full_scale and
tail_beyond_full_scale_default_adaptation). The logic equals tail_lms.py on the same decisions.

Cause. With an amplitude that cannot reach the tail, a pole whose kernel reaches further cancels
part of what the amplitude cannot, so the counts of large errors do not single out the channel's
pole. On the model alone, pole codes started on a case-cycle start (DR-67) kept pole code 1 at 108
or 109, and steps raised by one to three powers of two at the short-kernel pole codes kept pole
code 2 at 99. training.py on its own lane keeps pole code 0 at 127 only after a second adaptation
of 16,384 words.

Fix. Not made. Both checks are listed misses of the logic bench (tb/run_rtl.py counts them apart
and fails them once they pass), and doc/model.rst section 11 gives the runs.
