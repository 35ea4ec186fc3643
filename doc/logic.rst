=====================================
coeffshift_ctrl, the receiver's logic
=====================================

1. Function
===========

coeffshift_ctrl is the synthesisable SystemVerilog controller of one lane (``rtl/``, one module a
file). It packs the deserialised decisions into 16-bit words, carries them from rx_clk to clk
through a Gray-pointer FIFO, and trains the lane after every reset: offset calibration of the seven
slicers, a strobe-delay scan with h1 at its preset, the word boundary from a known pattern at the
centre of that scan, log-log LMS adaptation of h1, the one and zero levels and Vref, a second scan
and a second adaptation, then the pole search of the tail equaliser with h1, the levels and Vref
held, and a last adaptation of every tap. It then sets the word boundary again and delivers aligned
words with a running PRBS7 error count. Every figure that the adaptation produces equals
``model/coeffshift/lms.py`` and ``model/coeffshift/tail_lms.py`` bit for bit on the same decisions. A PRBS7
generator gives the words that the checker expects on its own port, for the memory controller's
write path or a loop-back (section 6).

clk is the memory controller's clock and rx_clk is divided from the strobe. The two come from
different sources with no fixed phase, so the FIFO treats them as asynchronous. Only its Gray
pointers and the overflow flag pass through synchronisers, and a memory word is read only after
its write pointer has crossed.

2. Ports
========

The ports are those of the analog top's controller side.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 125 MHz controller clock, asynchronous to rx_clk
   * - rst_n
     - in
     - reset, asserted asynchronously, released through a two-flop synchroniser in each domain
   * - rx_clk
     - in
     - 250 MHz word clock of the deserialisers
   * - rx_data[7:0]
     - in
     - e0 o0 e1 o1 e2 o2 e3 o3, bit 0 (e0) earliest
   * - rx_err[11:0]
     - in
     - low, centre and high error decisions of e0 to e3, rx_err[3i+0..2] for e_i
   * - reg_addr[5:0], reg_wdata[15:0], reg_we
     - in
     - register write on the rising edge of clk with reg_we high
   * - reg_rdata[15:0]
     - out
     - register addressed by reg_addr, combinational read
   * - thr_code_ep, _en, _op, _on, _el, _ec, _eh [7:0]
     - out
     - threshold codes, registered on clk, saturating sums of the code rules of thresholds.py
   * - vcal_code[7:0]
     - out
     - the Vref code, so that VCAL follows Vref
   * - cal_en
     - out
     - high during calibration, registered with the codes
   * - dly_code[5:0]
     - out
     - strobe delay code
   * - tail_code[6:0]
     - out
     - tail amplitude code, registered with the codes; 0 while cal_en is high and until the pole
       search starts
   * - pole_code[2:0]
     - out
     - tail pole code, registered with the codes
   * - word[15:0], word_valid
     - out
     - aligned word, bit 0 earliest, one a clk cycle
   * - train_done
     - out
     - high in run, which only a training whose every phase passed reaches
   * - cal_fail
     - out
     - a slicer's trim reached ±15 without a crossing
   * - train_fail[4:0]
     - out
     - sticky failure flags: bit 0 alignment, 1 scan with no window, 2 calibration, 3 word
       time-out, 4 search time-out
   * - prbs_errors[15:0]
     - out
     - saturating count of wrong bits in run, from the checker's lock
   * - pattern[15:0], pattern_valid
     - out
     - PRBS7 generator word, bit 0 earliest, one a clk cycle while PRBS bit 15 is set

3. Registers
============

The register file holds the settings of training and reads back every result. Reset values are the
defaults of the model's ``Settings`` and ``Registers``. The settings of addresses 0x02 to 0x0f
(except SLIP), BLOCK, CAL_SETTLE and 0x2c to 0x2f are taken when a training starts, so a write during training
takes effect at the next one, and each reads back the value written.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 60

   * - Address
     - Name
     - Reset
     - Contents
   * - 0x00
     - CONTROL
     - 
     - write 1 to bit 0 to start a training, to bit 1 to clear prbs_errors and its saturation
       flag, to bit 2 to clear the failure flags (bits 5 to 8 and 15 of STATUS, train_fail, cal_fail
       and CAL_FAILED), to bit 3 to clear the FIFO overflow flag
   * - 0x01
     - STATUS
     - 
     - bits 3:0 phase (table of section 4), 4 train_done, 5 cal_fail, 6 scan failed, 7 alignment
       failed, 8 word time-out, 9 aligned, 10 second h1 preset in use, 11 FIFO overflow, 12 levels
       or Vref out of range (section 7), 13 prbs_errors saturated, 14 checker locked, 15 search
       time-out
   * - 0x02
     - STEP
     - 0
     - 5 + k, so that an update is 2^(k + exp) LSB; 0 to 5, taken at each preset
   * - 0x03
     - OFFSET
     - 8
     - error slicer offset, LSB
   * - 0x04
     - H1_PRESETS
     - 0x180c
     - bits 5:0 first h1 preset (12), bits 13:8 second (24)
   * - 0x05
     - VREF_PRESET
     - 83
     - Vref code of calibration and of the first scan
   * - 0x06
     - LEVEL_PRESET
     - 40
     - one and zero level presets, LSB
   * - 0x07
     - DLY_PRESET
     - 32
     - dly_code during calibration
   * - 0x08
     - SLIP
     - 0
     - bit slip of word, 0 to 15; a write sets it
   * - 0x09
     - PATTERN
     - 0x00ff
     - alignment pattern, bit 0 earliest; its 16 rotations must differ
   * - 0x0a
     - FIRST_WORDS
     - 8192
     - words of the first adaptation
   * - 0x0b
     - SECOND_WORDS
     - 16384
     - words of the second adaptation
   * - 0x0c
     - SCAN
     - 0x4010
     - bits 7:0 words counted at each dly_code (16), bits 15:8 settle words after every change of
       codes or dly_code (64)
   * - 0x0d
     - WORD_TIMEOUT
     - 256
     - clk cycles without a word before the word time-out
   * - 0x0e
     - ALIGN_TIMEOUT
     - 1024
     - words before the alignment time-out
   * - 0x0f
     - DROP
     - 96
     - bits 7:0 words dropped after every case switch; must cover the codes' latency and the
       error DACs' settling
   * - 0x10 to 0x16
     - TRIM_EP .. TRIM_EH
     - 
     - trims, two's complement, sign-extended
   * - 0x17
     - CAL_FAILED
     - 
     - one bit a slicer, ep (bit 0) to eh (bit 6)
   * - 0x18 to 0x1f
     - CODE_EP .. CODE_EH, VCAL
     - 
     - codes as driven
   * - 0x20
     - DLY_CODE
     - 
     - dly_code as driven
   * - 0x21 to 0x24
     - H1, ONE, ZERO, VREF
     - 
     - accumulators, five fractional bits; ONE and ZERO sign-extended
   * - 0x25
     - WINDOW
     - 
     - the window of the scan under way or last ended, bits 5:0 first code, bits 14:8 length
   * - 0x26
     - PHASE_WORDS
     - 
     - words spent in the current phase
   * - 0x27
     - PRBS_ERRORS
     - 
     - as the port
   * - 0x28
     - BLOCK
     - 256
     - bits 9:0 words a case holds in adaptation, up to 1023; taken and read back as at least
       DROP + 16
   * - 0x29
     - CAL_SETTLE
     - 256
     - bits 9:0 settle words before the first count of each slicer in calibration
   * - 0x2a
     - PRBS
     - 0x007f
     - bits 6:0 generator seed, bit 15 generator on; a write restarts the generator from the seed,
       and a seed of 0 is taken as 0x7f
   * - 0x2b
     - FIRST_WINDOW
     - 
     - window of the first scan that found one, as WINDOW
   * - 0x2c
     - TAIL
     - 0x9018
     - bits 6:0 amplitude preset (24), bits 9:8 TAIL_STEP (0), bits 14:10 SEARCH_OFFSET, the
       error slicers' offset through the pole search in LSB (4), bit 15 tail training on
   * - 0x2d
     - TAIL_SEARCH
     - 0x2040
     - bits 7:0 ADAPT, bits 15:8 COUNT, both in units of 4 kept samples (256 and 128); a field
       of 0 is taken as 1
   * - 0x2e
     - TAIL_WORDS
     - 4096
     - words of the last adaptation
   * - 0x2f
     - TAIL_TIMEOUT
     - 64
     - bits 7:0 search time-out in units of 256 words
   * - 0x30
     - TAIL_STATE
     - 
     - bits 6:0 amplitude code (not forced to 0), bits 10:8 pole code

4. Training sequence
====================

Training starts by itself after reset and again at every write of CONTROL bit 0, and both
starts run the same sequence. Every alignment, trim step and scanned code begins with a settle of SCAN bits 15:8 words,
which must cover the loop from a code to the decisions that reach the logic and the settling of
the threshold DACs after a step of a few codes. The first count of each slicer in calibration
waits CAL_SETTLE words instead (section 4.1). The phases and their STATUS codes are the following.

.. list-table::
   :header-rows: 1
   :widths: 8 24 68

   * - Code
     - Phase
     - Work
   * - 1
     - calibrate
     - cal_en high, dly_code at DLY_PRESET, trims of ep, en, op, on, el, ec, eh in turn
   * - 2
     - scan at preset
     - dly_code 0 to 63 with h1 at its first preset, then at its second if no window was found
   * - 3
     - align after scan
     - word boundary from the pattern at the centre of the window, with the codes of the scan
   * - 4
     - first adaptation
     - FIRST_WORDS words of LMS at the centre of the window
   * - 5
     - scan after adaptation
     - dly_code 0 to 63 with the adapted codes
   * - 6
     - second adaptation
     - SECOND_WORDS words of LMS at the new centre, then phase 10 if TAIL bit 15 is set and phase
       7 if not
   * - 7
     - align after training
     - word boundary from the pattern at the trained codes
   * - 8
     - run
     - codes of the first case held, train_done high, prbs_errors counting
   * - 9
     - failed
     - a phase failed (section 4.2), training stopped
   * - 10
     - pole search
     - the tail's amplitude adapted at each pole code in turn, h1, the levels and Vref held
       (section 7.1)
   * - 11
     - last adaptation
     - TAIL_WORDS words of LMS of every tap at the chosen pole code, then phase 7

The memory controller must send the pattern of register PATTERN while STATUS reads phase 3 or 7, and
PRBS7 (x^7 + x^6 + 1) in every other phase of training. No alignment runs before the first scan,
because no single dly_code lies inside the eye with margin at every corner.

Calibration forms every code as Vref + trim alone. While a data slicer is trimmed, the other half's
two codes are parked at 255 (decisions 1, which select the +h1 slicer) or at 0 (decisions 0, which
select the −h1 slicer), so that its mux delivers the slicer under trim. The error slicers are read
on rx_err. Each step counts the ones of 32 decisions after the settle words. The first count sets
the direction, and the search steps until the density passes one half. A count after the short
settle sees a threshold that still lags toward the code before, so the code next to the crossing
can read on the wrong side of it. Once the density has passed one half, the search therefore
steps back one code and counts it again after CAL_SETTLE words. The trim stops at that code if the
recount reaches one half, or at the code above it if not. A trim that reaches +15 or −15 without a crossing stays there,
with no recount, and sets its CAL_FAILED bit and cal_fail.

4.1 First count of a slicer
---------------------------

When a slicer comes under trim, its code has just stepped to Vref + trim from a parked value or
from the codes before calibration: op from 0, on from 0 at the start of op's trim, ep from
Vref − h1. The thr_dac settles with a single time constant (84 ns at tt, 112 ns at ss_hot and
62 ns at ff_cold in the corner cases' dac.json), so after a step of tens of codes a count taken
after the ordinary settle still sees the threshold far from its code, on the side of the code
before, and can set the wrong direction. The first count therefore waits CAL_SETTLE words (256,
2.05 µs), and so does the recount at the end of the search. With about 8 words of loop latency,
its first word is decided about 248 words after the step. The threshold error at that word, from
the settling in those dac.json files, is given in the following table next to that of a 64-word
settle.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Threshold error at the first counted word, LSB
     - tt
     - ss_hot
     - ff_cold
   * - step 0 to 98 (Vref preset + 15), 64-word settle
     - 0.47
     - 1.82
     - 0.07
   * - step 0 to 98, CAL_SETTLE of 256
     - < 0.001
     - < 0.001
     - < 0.001
   * - step 0 to 255, CAL_SETTLE of 256
     - < 0.001
     - < 0.001
     - < 0.001

The largest such step is op's, from 0 to the Vref preset. At ss_hot its threshold still lies 1.6
to 1.2 LSB above its code over the words that the ordinary settle would count, so an op offset of
−1.2 LSB would read as positive and trim to 0 instead of −1. The lag grows with the step, so
with VREF_PRESET at 200 an op offset of −2.3 LSB trims to 0 after a 64-word first settle and to
−2 after CAL_SETTLE in the logic bench.

A trim step of one code settles to 0.019 LSB of its code at ss_hot by the first counted word of
the ordinary settle, which is enough to step but not to place a crossing that lies within a few
µV of a code. The recount places it. A DAC that settles faster can take a smaller CAL_SETTLE.

A scan counts checker errors over SCAN bits 7:0 words at every dly_code and takes the centre of the
longest error-free run, the first of equal runs, as the model's ``training.scan`` does. It needs to
know only whether a word holds an error, so it takes the checker's self-synchronising test, which
predicts every bit from the 7th and 6th bits received before it and needs no lock.

4.2 Failed phases
-----------------

train_done is high only in run, and training reaches run only if every phase has passed. Each
failure sets its own flag in STATUS and on train_fail, and the flags hold until CONTROL bit 2 is
written or a training starts.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Failure
     - Flag
     - Then
   * - a trim reaches ±15 without a crossing
     - STATUS bit 5, train_fail bit 2, cal_fail, CAL_FAILED
     - the other slicers are trimmed, then phase 9
   * - no window at either h1 preset (phase 2)
     - STATUS bit 6, train_fail bit 1
     - phase 9
   * - no window in the second scan (phase 5)
     - STATUS bit 6, train_fail bit 1
     - dly_code returns to the first scan's centre, phase 9
   * - no alignment in phase 3
     - STATUS bit 7, train_fail bit 0
     - training goes on, because adaptation does not use the boundary, and ends in phase 9 after
       phase 7
   * - no alignment in phase 7
     - STATUS bit 7, train_fail bit 0
     - phase 9
   * - no word within WORD_TIMEOUT clk cycles, phases 1 to 7, 10 and 11
     - STATUS bit 8, train_fail bit 3
     - phase 9
   * - the pole search not done within TAIL_TIMEOUT × 256 words
     - STATUS bit 15, train_fail bit 4
     - phase 9

The windows of both scans stay readable after a failure, the first in FIRST_WINDOW and the second
in WINDOW. In phase 9 the codes hold and words are still delivered. Reads in run may pause, so no
word time-out applies in run.

5. Word path and alignment
==========================

The packer takes two rx words into one 16-bit word with its eight error triplets, the earlier rx
word in the low half. Its data flops carry no reset, so the first word after the rx_clk reset's
release, which would hold an rx word from before it, is not passed on. The checker, calibration and the adaptation use these words as they
arrive, so even bits and their error triplets stay together whatever the word boundary. The bit slip
applies to the word output alone: word holds bits SLIP to SLIP + 15 of the last two words.

The slip is set from the pattern. After the settle words the logic compares word with PATTERN, and
on a mismatch it moves the slip by one and waits one word. Four equal words in a row end the
search. ALIGN_TIMEOUT words without them set the alignment failure bit (section 4.2).

6. PRBS7 generator and checker
==============================

The generator and the checker use x^7 + x^6 + 1, so each bit is the exclusive or of the bits 7
and 6 before it. Their bit order is that of the model's ``prbs.prbs7`` and of the benches'
bench::prbs7. A write to PRBS loads the generator with its seed, which holds the last seven bits
with the latest in bit 0 as those generators' state does, and sets or clears bit 15. While bit 15
is set, pattern carries the next 16 bits every clk cycle, bit 0 first, with pattern_valid high.
After a write of 0x807f the first words are 0x3040, 0x4f14 and 0x5734. A seed of 0 would hold
the generator at zero, so it is taken as 0x7f. The lane and back-end benches send the generator's
bits, which ``tb/pattern_words.py`` reads from the pattern port in Icarus.

The checker runs on the words out of the FIFO, whatever the word boundary. It counts only in run,
and it is unlocked in every other phase. In run it locks after four words in a row that satisfy
the recursion against the bits before them, provided the last seven bits are not all zero
(an all-zero stream satisfies it too), and loads its own generator with those seven bits. It then
compares every later bit with its generator and adds the wrong bits of a word to prbs_errors, so
each wrong bit counts once. The lock tests the OR of a word's mismatches rather than their count,
and both counts are trees of pairs, because a chain of sixteen adds behind the FIFO's read data
left the lock 0.337 ns short of setup at the slow corner in the same flow run. Four words in a row with four or more wrong bits each lose the lock,
and the checker looks for a new one as after run entry. The bits of the words up to that loss
are counted. The alignment pattern and any words from before run fail the recursion, so they are
never counted. A count that would pass 0xffff stops there and sets STATUS bit 13, so the flag
marks lost errors.

The memory controller reads PRBS_ERRORS (or the port) and STATUS. To measure, it sends PRBS7 in
run, waits for STATUS bit 14, writes CONTROL bit 1 to clear the count and its saturation flag,
and reads PRBS_ERRORS at the end. A count taken while bit 14 was low covers only the words
compared while locked. The failure flags are cleared by CONTROL bit 2 and the FIFO overflow flag
(STATUS bit 11) by CONTROL bit 3. The overflow flag is held in the rx_clk domain, so its clear
takes effect once rx_clk runs and reads back a few clk cycles later.

7. Adaptation
=============

Each case of lms.py (one level after a one, one level after a zero, zero level after a one, zero
level after a zero) holds for BLOCK words (256 by default), and the first DROP words after a
switch (96 by default, as lms.py) are dropped. A BLOCK below DROP + 16 is taken as DROP + 16, in
the logic and in lms.py alike, so that every block keeps at least 16 words. The codes take the
next case after word BLOCK − 3 of a block and reach the slicers two register stages later, so the
first word decided with them reaches the logic as word 5 of the new block in the logic bench
(bench rtl on 081c59f), two words before training.py's case_latency_words of 7. An accumulator update reaches the
error codes three register stages after it lands (centre, case select, code) and the data codes
one stage after it, so the first word decided with a word's update is the 13th word after it for
the error slicers and the 11th for the data slicers. The tail's amplitude lands seven cycles after
the word and tail_code follows a cycle later, and the pole code reaches pole_code three cycles
after the word.

The drop must also cover the settling of the error thresholds. At a case switch the centre code
moves by up to one + zero + 2·h1, about 130 codes, and each thr_dac settles with a time constant
of 61 to 114 ns into its decap, with an overshoot after a step up in code that recovers in 136 to
311 ns (section 9). 96 words leave 89 words (712 ns) between the new codes and the first kept
sample. Any 16 consecutive kept words see all 127 PRBS7 phases at their even positions, so a drop
of up to 240 words keeps that property.

A word updates the accumulators once (DR-51). Its kept samples' steps, sign · 2^exp in units of
u = 2^k LSB, are summed, and the sum S is rounded to the nearest signed power of two, Q(S), as the
modified form of the log-log LMS (section 2.1 of the paper) rounds a sum of correction terms. No
sample is chosen, so no bit around a chosen one is skewed (DR-56). A word with no kept sample, or
whose steps cancel, changes nothing. The LMS is a pipeline of four stages, so a word's update
lands four cycles after the word:

- stage 1 sums the rising and the falling kept steps apart, in two trees, and registers both
  sums with the case, the word's tag (section 7.1), its 16 decisions and the position, error
  sign and exponent of its last kept sample for the tail;
- stage 2 takes their difference and rounds it to Q(S);
- stage 3 scales Q(S) by the step register and forms every move: h1 ± Q(S)·u with its limit
  test, and the level and Vref moves for each of the three values that one − zero can hold (−u, 0
  or +u), since Vref rebalances by half the new difference and brings it back to one of them;
- stage 4 adds one move to each accumulator, and the difference register selects the level and
  Vref moves.

The rounding had shared stage 2 with the moves, and that stage kept only 0.223 ns of slow setup
slack against the project's 0.3 ns in a flow run of ddd81a8, so it has a stage of its own.

Each accumulator's loop thus holds one add of a one-hot word and one limit test. The step
register is taken at each preset, so one − zero keeps to multiples of u. A word moves a level by
at most 9u and Vref by at most 8u, so the result equals lms.py as long as neither adapted level
comes within 24 steps of 0 or of 127 codes and Vref within 9 steps of its ends, which no lane
reaches. If one does, the levels and Vref stop rather than leave the equations of lms.py, and
STATUS bit 12 is set. The bit holds until the next training starts. apply is high once for every
adapted word, whether or not it kept a sample, and a word held by the pole search (section 7.1)
changes none of h1, the levels, Vref and the difference register but still counts in the case
blocks.

The threshold codes are saturating sums, and a sum that saturates at 0 or 255 raises no flag. In
case 0 at ff_cold the eh sum falls below 0 for trims of about −9 or below (an offset near
−28 mV), and the logic does not report it.

7.1 Tail equaliser
------------------

The tail cancels a·x(n) at every comparator, with x(n) = d(n−2) + r·x(n−1) over the data
decisions. Its amplitude is a 16-bit accumulator with 9 bits below tail_code, adapted by log-log
LMS on the last kept sample of each word. For the sample at position p of a word, the logic
forms x from the 15 decisions before it, d(n−2) to d(n−16), taken from this word and the adapted
word before it, and from a table of 15 taps for each pole code, c_j = round(16·r^j) at the tail
network's poles at tt::

    x = Σ c_j·(2·d_j − 1),   |x| ≤ 126

Each tap is at most 16, so the sum is formed from the ones of four bit planes of the table and
d(n−2) alone: x = 2·Σ 2^k·ones_k − Σ c_j. x is rounded to the nearest power of two, 2^q with
q = 0 to 7 (x = 0 gives no update), and the amplitude moves by 2^(TAIL_STEP + 2 + exp + q) in
the search and by 2^(TAIL_STEP + exp + q), four times finer, in the last adaptation, up when the
error's sign agrees with x's and down when not, saturated at 0 and at 2^16 − 1.

The amplitude pipeline follows the LMS's stage 1 in six stages, with a register between each
step: the front end and the window of decisions, the four plane counts, x, the magnitude of x with the update's
direction, Q(x) with the step's exponent, and the add.

The front end runs at the LMS's stage 2, one word a cycle in word order. Every word carries the
tag of the phase in which it entered the LMS: 0 in the first and second adaptation, 1 in the
search and 2 in the last adaptation. Its role follows.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Role
     - Words
     - Effect
   * - none
     - tag 0
     - no tail update
   * - search
     - tag 1 before the search is done
     - LMS held, amplitude adapted, search counts
   * - last
     - tag 2, and tag 1 once the search is done
     - LMS and amplitude adapted

The search gives each pole code, from 0 to 7, ADAPT kept samples to settle the amplitude from its
preset and COUNT more in which it counts the large errors (exponent bit set). A field of 0 in
TAIL_SEARCH is taken as 1, four samples, as training.py takes it. The first search
word sets the amplitude to its preset before its own update, and each step to the next pole code
sets it to the preset again after the word's update. After code 7 the code with the fewest large
errors is chosen, ties to the lower code, and the amplitude that code reached is restored. The
count of each code is compared with the best so far as it grows, so the choice is made in the
front end and the word after the last count already takes the chosen code. The sequence then
enters the last adaptation on the fifth word after the last count's word (see below), runs
TAIL_WORDS words and goes on to phase 7. The second
adaptation, the search and the last adaptation follow each other with no restart of the LMS, so
no word is dropped and the case blocks run on. The search has a time-out of TAIL_TIMEOUT × 256
words, counted by the sequence, so that an error path that never fires cannot hold it.

Through the search the low and high error slicers sit at L ∓ SEARCH_OFFSET instead of L ∓ OFFSET.
As in training.py, the search offset is in force on the words whose seventh word before carries
the search's tag, so the slicers move on word 7 of the search and back on word 7 of the last
adaptation. The offset enters coeffshift_codes four register stages ahead of the codes, with
the trims, and the sequence's register that selects it adds one more. That register therefore
rises three words before the search, from the word count of the second adaptation, which must
be at least 3 words long for this. The search's end is not known ahead, so the register falls
once the search is done, and the sequence enters the last adaptation on the fifth word after the
word that completed the last count, where training.py enters it on the next word. The four words
between them carry the search's tag and take the last role.

A training start clears the amplitude, the pole code and the whole search (counts, best code and
its amplitude and count, the failed flag) in the cycle of the start, as training.py starts every
training from a cleared state. tail_code is the amplitude's top 7 bits from the first search
word until the next training starts, and 0 before that word and after a search time-out. It is 0
on every cycle with cal_en high, so that calibration never trims the tail into the offsets
(DR-58). TAIL_STATE reads the amplitude code and pole code at any time.

8. Time-outs
============

Every state that waits on the analog side ends within a bound and flags its failure.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Wait
     - Bound
     - Flag
   * - a word from the FIFO, phases 1 to 7, 10 and 11
     - WORD_TIMEOUT clk cycles
     - STATUS bit 8, train_fail bit 3
   * - the alignment pattern
     - ALIGN_TIMEOUT words
     - STATUS bit 7, train_fail bit 0
   * - a trim crossing
     - CAL_SETTLE words, then 16 steps of settle plus 4 words and a recount of CAL_SETTLE plus
       4 words, a slicer
     - CAL_FAILED, cal_fail, STATUS bit 5, train_fail bit 2
   * - an error-free window
     - two scans of 64 codes at the presets, one after adaptation
     - STATUS bit 6, train_fail bit 1
   * - the end of the pole search
     - TAIL_TIMEOUT × 256 words
     - STATUS bit 15, train_fail bit 4

9. Verification
===============

The logic bench (``tclsh benches/run.tcl rtl``, signoff bench rtl) runs the RTL in Icarus under
cocotb and predicts every slicer decision in Python from the codes that the logic drives, with
``coeffshift.lane.LaneModel`` and two rx words of deserialiser pipeline between a code and its
decisions. Every threshold in that lane settles after a code change with the response that the
dac bench measured at the case's corner. A case whose folder holds the tail bench's table
(tail.json) has the tail at every comparator: each one compares y(n) − A·x_t(n) with its
threshold, x_t(n) = d(n−2) + r·x_t(n−1) over the lane's own data decisions, with r of the pole code
that the logic drives and A = tail_code × LSB_t of that code × g_t. g_t is 1 until the comparators'
tail pair is measured, and the bench says so in its log. A case with no table has no tail and
trains with TAIL bit 15 cleared. rx_clk runs at 250 MHz, 1.5 ns after clk. Every loop therefore
closes through the real rx_clk domain, packer and FIFO. Its checks are these:

- every word out of the FIFO is the next pair of rx words;
- the accumulators, the tail's amplitude and its pole code after every adapted word equal lms.py
  and tail_lms.py run on the decisions that the logic saw, each word with the data of the adapted
  word before it, in the case order and block count of lms.py, through the search and the last
  adaptation;
- no counted sample of the pole search was decided under another pole code, every step to the
  next pole code restarts the amplitude from its preset, and no search times out;
- no kept sample was decided under the codes of the case before;
- the low and high error slicers of every adapted word, read from el and eh less their trims, sit
  at L ∓ SEARCH_OFFSET on exactly the words whose seventh word before carries the search's tag,
  as training.py places them, and at L ∓ OFFSET on every other;
- every full case block sees all 127 PRBS7 phases on its kept even bits;
- trims within 1 LSB of each slicer's offset and within 1 LSB of ``thresholds.calibrate``, and
  cal_fail exactly where an offset is beyond the trim range;
- h1 within 2 LSB of the first post-cursor at the trained instant over the last four case blocks,
  settled within 20,000 words counted from the first adapted word through the search, and Vref
  within 2 LSB of the eye midpoint;
- the pattern on word at the end of both alignments, and random read data in run on the sent word
  boundary, with no checker error on PRBS7;
- each time-out flagged within its bound;
- STATUS bit 12 set when a level or Vref reaches the margin of exact updates, held to the end of the
  adaptation and cleared by the next training, and BLOCK read back as DROP + 16 after a smaller
  write;
- in a loop-back, where the lane sends the generator's words from the pattern port, the words
  equal ``prbs.prbs7`` from the seed, nothing is counted from run entry with the alignment
  pattern still in the pipeline, the checker loses its lock at the jump to the generator's phase
  and locks again, no error is counted over 256 words, one flipped decision counts one error and
  five more in one rx word count five more, and the count stops at 0xffff with STATUS bit 13;
- each failure of section 4.2 (alignment pattern missing in phase 7, no window at either preset,
  no window in the second scan, a trim beyond its range, a word time-out, a search time-out) sets
  its STATUS bit and
  train_fail bit alone and ends training in phase 9 without train_done, the second scan's failure
  with dly_code at the first scan's centre and both windows readable;
- CONTROL bits 1, 2 and 3 clear the count, the failure flags and the FIFO overflow flag;
- BLOCK, DROP and FIRST_WORDS written at word 110 of the first case block leave the adaptation's
  case sequence and length unchanged, and the next training takes them;
- on a channel with no tail the amplitude ends within 2 codes of 0 and the model's inner margin
  with the trained tail is not 0.5 LSB below the margin without it; a tail beyond full scale ends
  at tail_code 127 with no flag and train_done; with the decisions stuck at one from the search on,
  only one case in four keeps samples and the search ends at its time-out with STATUS bit 15 and
  train_fail bit 4 alone, while the same registers on a healthy lane end the search within it, and
  tail_code stays 0 from the time-out on, the clear of its flag included; a calibration started
  from run with a trained tail sees tail_code 0 on every cycle with cal_en high and trims as the
  first one did;
- in every tail case tail_code is 0 on every cycle with cal_en high and before the search;
- with SEARCH_OFFSET at 13 the error slicers move on word 7 of the search and back on word 7 of the
  last adaptation, and TAIL, TAIL_SEARCH, TAIL_WORDS and TAIL_TIMEOUT read back the fields of
  ``TailRegisters``; with TAIL_SEARCH at 0 every pole code settles on 4 kept samples and counts 4
  more; a training started from run with a trained tail clears the amplitude and every search
  register, keeps tail_code at 0 until its own search, and its adaptations equal lms.py and
  tail_lms.py from a cleared tail.

The bench reads the flags of STATUS on reg_rdata and train_fail and pattern on a second monitor
word. The loop-back case sets prbs_errors near its top and the FIFO overflow flag by a deposit
into the simulation, so that both can be reached in a few words.

The cases are the block runs of tt, ss_hot and ff_cold (tests/cases/corner_*, written by
tests/cases/make_corner_cases.tcl), the synthetic cases term32, term48, mid40 and synthetic, the
offset sets of DR-2 on the block runs of all three corners, op and on alone at +1, +2 and +3 LSB
on the ss_hot block run, op alone at −1.2 LSB there (section 4.1), a case with ep at +60 mV and eh at −60 mV, two cases of random decisions
that drive h1 into both ends of its field (one with k = −3, one with 64-word blocks and 20
dropped), a case of random decisions on an eye wider than the levels' range, which drives both
levels up and Vref to the margin at the bottom of its range, a case that writes BLOCK to 64 with DROP at 96, the three
time-outs, op alone at −2.3 LSB with VREF_PRESET at 200 on the ss_hot block run (section 4.1), and
the cases of the generator, the checker, the failed phases, the clears and the sampled settings
listed above. The three block runs carry their corner's tail table and train the tail at the
default registers. The other tail cases are tail_none and tail_full (synthetic channels with no
post-cursor from h2 on and with a tail of 90 mV at pole 0.11, beyond 127 codes, both with the
table of tt), and on the ss_hot block run with its table the pole changes of the search, a search
with every decision stuck at one and TAIL_TIMEOUT at 16, a calibration after a trained tail,
SEARCH_OFFSET at 13, TAIL_SEARCH at 0 and a second training start after a trained tail.
They take 2,048 words in each adaptation and in the last one, and 64 kept samples of adaptation and
64 counted at each pole code, except tail_full, which keeps the default 256 and 128 so that its
amplitude at pole code 0 climbs far enough from its preset of 48 for the search to choose that
code. The amplitude of tail_none starts at 8. The cases that write settings after reset start a training after their writes, and
those of the failed phases and the loop-back shorten the scans (8 words after 16 of settle),
CAL_SETTLE (128) and both adaptations (512 words). tail_beyond_full_scale_default_adaptation runs
tail_full again with both adaptations at their reset lengths. One run at tt (``signoff sim`` of
bench rtl on the logic of 1f09f37 with this case added) gave 0 failed checks of 334 in 48 cases
over 457,350 words, with 2 listed misses, in 334 CPU seconds. The misses are tail_full's tail_code
at its top in both cases: the search kept pole code 2 and the amplitude ended at codes 94 and 97,
with the logic equal to tail_lms.py on the same decisions, because with a tail beyond full scale the pole codes'
large-error counts do not single out the channel's pole code 0 (doc/model.rst, section 11). A
listed miss is printed apart and counted as a failure once it passes (tb/run_rtl.py). The table gives the trained cases of that run next to
training.py on the same inputs, the block runs with their tail tables.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 12 12 10

   * - Case
     - dly_code, logic
     - dly_code, model
     - h1 code, logic
     - h1 code, model
     - h1 error, LSB
     - h1 settling, words
     - Vref error, mV
   * - corner_tt
     - 39
     - 39
     - 18
     - 17
     - 1.57
     - 7,274
     - 0.08
   * - corner_ss_hot
     - 12
     - 12
     - 19
     - 19
     - 1.07
     - 958
     - 0.37
   * - corner_ff_cold
     - 23
     - 23
     - 15
     - 15
     - 1.71
     - 885
     - −2.72
   * - synthetic
     - 30
     - 31
     - 13
     - 12
     - 0.05
     - 894
     - 2.75
   * - term32
     - 30
     - 30
     - 11
     - 11
     - 0.51
     - 889
     - 1.84
   * - term48
     - 30
     - 30
     - 14
     - 14
     - 0.88
     - 972
     - 4.19
   * - mid40
     - 30
     - 30
     - 13
     - 13
     - 1.04
     - 941
     - 3.64

The model column of h1 is training.py without the tail. The tail of the block runs, trained by the
logic and by training.py with the same table, is given in the next table. Each search took 5,531
words at tt and ss_hot and 5,530 at ff_cold in the logic, the last count's word and the four after
it included, against 5,526 in training.py, and h1 settling counts through it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - tail_code, logic
     - tail_code, model
     - pole_code, logic
     - pole_code, model
   * - corner_tt
     - 35
     - 35
     - 1
     - 1
   * - corner_ss_hot
     - 41
     - 41
     - 2
     - 2
   * - corner_ff_cold
     - 26
     - 26
     - 1
     - 1

On tail_none the amplitude ended at code 0 and the model's inner margin read 191.56 mV with it
and without it. The stuck search ended at its time-out of 4,096 words, and the healthy one of the
same registers took 1,912. Both trainings of the second start ended at tail_code 44, and with
TAIL_SEARCH at 0 the search took 167 words.

The reset test (``tclsh benches/run.tcl reset``) holds rst_n low for ten clk cycles and runs 256
more, reading every register address, and counts the outputs that were ever x or z: 0 of 21
(signoff bench reset on the logic with the tail).
The blocks bench can train the lane with the logic instead of training.py::

    python3 -m coeffshift.train --pulse pulse.json --strobe strobe.json --dac dac.json \
        --out codes.json --aperture-ps X --logic

which prints the same figures from the logic's codes, trims, dly_code and per-word trace, and
``trained_by_logic = 1``. With ``--tail tail.json`` the logic trains the tail too. It builds the RTL in ``logic_build/`` of the working folder and takes
about 41 CPU seconds a corner.

10. Synthesis
=============

``make synth``, part of ``make build``, maps coeffshift_ctrl to sky130_fd_sc_hd with Yosys
(read_slang, synth, dfflibmap and abc on the tt Liberty) and stops on any latch or Yosys error. On
081c59f it gives 10,721 cells and 101,845 µm² of cell area, 176 cells more than 38e740c before the
search offset, the 16-bit amplitude and the cleared search. The same commands with each module as
the top give the figures of the following table on 081c59f. The threshold codes
form the calibration and adaptation sums of every slicer side by side and the four error centres
before the case picks one, so that neither calibrate nor the case register sits in front of an
adder, which took coeffshift_codes from 791 cells to 1,133.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Module
     - Cells
     - Flip-flops
     - Area, µm²
   * - coeffshift_ctrl
     - 10,721
     - 1,902
     - 101,845
   * - coeffshift_lms
     - 2,326
     - 248
     - 18,861
   * - coeffshift_tail
     - 1,464
     - 218
     - 13,099
   * - coeffshift_train
     - 1,399
     - 177
     - 11,479

The stock OpenROAD flow (``flow/run.sh``, signoff bench flow) places and routes the block with the
constraints of ``flow/coeffshift_ctrl.sdc`` and times it at ss_100C_1v60 and ff_n40C_1v95 with a
5 % derate. Bench flow on the logic of c0b905a (the three-stage LMS that rounds a word's summed
steps, and the tail), run alone on four threads, gave the figures of the following table, on a die
of 519 × 519 µm with 12,219 cells besides fill, taps and decaps, in 770 s of wall time and 2,241 s
of CPU time.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - worst setup slack, ss_100C_1v60
     - −0.273 ns
   * - worst hold slack, ss_100C_1v60
     - 0.308 ns
   * - worst setup slack, ff_n40C_1v95
     - 1.102 ns
   * - worst hold slack, ff_n40C_1v95
     - 0.046 ns
   * - routing violations
     - 0
   * - antenna violations
     - 0

Setup at the slow corner misses the project's 0.3 ns of room. The worst endpoints are the scan's
window registers from the count (−0.273 ns), the LMS's stage-1 step (−0.185 ns), the error codes
(−0.177 ns, an 11-bit sum that abc maps as a ripple of maj3 cells whatever carry structure the
RTL gives it) and the register fields from their write port (−0.001 ns), and Vref and the zero
level of the LMS keep 0.191 and 0.079 ns. The tail's worst endpoint, the amplitude, keeps
0.522 ns. These paths move by up to 0.4 ns from one run to the next with the placement: the same
flow on logic that differed only in the scan's comparisons gave −0.686 ns, on the scan's path to
dly_code, with the error codes at −0.405 ns and the one level at −0.390 ns.
