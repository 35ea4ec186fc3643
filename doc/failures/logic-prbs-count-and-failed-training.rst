Logic: PRBS7 count, failed trainings and settings written during training
=========================================================================

The logic had a self-synchronising checker and no PRBS7 generator. The checker predicted each bit
from the received bits 7 and 6 before it, so one wrong decision broke up to three predictions,
and prbs_errors counted from run entry, while words of the alignment pattern were still in the
FIFO and the checker's history. train_done followed the phase alone, so a training whose second
alignment failed, or whose calibration had flagged cal_fail, still ended in run with train_done
high. A second scan with no window left dly_code at 63, off the eye, and its start had cleared the
first scan's window. BLOCK, DROP and the other training settings reached the sequence at once, so
a write during adaptation changed the case length in mid-block.

The new rtl bench cases, run on the RTL of 56225c0, showed each of these. The loop-back case
counted 57 errors from run entry with no wrong bit sent, 3 for one flipped decision and 9 more for
five. After fail_align_missing_trained and fail_calibration the training stood in run with
train_done high. scan_second_no_window read dly_code 63 against a first centre of 31 and
FIRST_WINDOW 0. sampled_block_drop found 344 words of 600 out of lms.py's case order after BLOCK,
DROP and FIRST_WORDS were written at word 110 of the first block. CONTROL cleared neither the FIFO
overflow flag nor any failure flag.

The logic now holds a seeded generator on the pattern port. The checker locks after four
consistent words in run with a nonzero state, compares every later bit with its own generator and
counts each wrong bit once, and four words in a row with four or more wrong bits lose the lock.
The count saturates with a flag, and CONTROL bits 1, 2 and 3 clear the count, the failure flags
and the overflow flag. Every failure sets its own bit on train_fail and ends training in phase 9,
a failed second scan returns dly_code to the first centre, and FIRST_WINDOW keeps the first
window. The training settings are taken at each start. The same cases pass on the new RTL, and so
does every earlier case. Yosys maps the logic to 9,727 cells against 8,703, mostly the second copy
of the training settings.

The cases that write settings after reset now start a training after their writes. The fault
cal_first_settle gained a case with op at −2.3 LSB and VREF_PRESET at 200 at ss_hot, whose op code
steps from 0 to 200. With the fault, op trims to 0 and leaves 2.3 LSB against the 1 LSB limit
(1.3 LSB to spare, where the case at −1.2 LSB leaves 0.2), and without it op trims to −2 (0.30
LSB). With the fault the whole rtl bench fails three checks, two of them in the new case.
