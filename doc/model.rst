=======================
coeffshift budget model
=======================

1. Function
===========

The budget model (``model/coeffshift``, Python with numpy and scipy) predicts every slicer
decision of one lane from block runs made at the same corner, runs the logic's training sequence
on those decisions and reports the lane's codes, margins and error-rate estimates. It carries the
voltage and timing budget of the receiver. The benches call it as::

    python3 -m coeffshift.train --pulse pulse.json --strobe strobe.json --dac dac.json --out codes.json \
        [--tail tail.json] [--logic]

Only ``name = number`` lines go to standard output. The exit status is 2 for a missing or garbled
input (including a pulse response that breaks the sum rule) and 3 when training fails.

2. Inputs
=========

The model reads the following files. A missing key, a wrong length or a value that is not a finite
number stops it.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - File
     - Contents
     - Use
   * - pulse.json
     - ``ui_s``, ``t_s``, ``v_lone_one``, ``v_zeros``, ``v_ones``, ``vddq``
     - slicer input for a lone one starting at t = 0 at the driver, and the DC levels
   * - strobe.json
     - ``ui_s``, ``codes`` 0..63, ``clk_even_rise_s``, optional ``aperture_s``
     - clk_even rising edge after DQS_T's rising edge at the driver, per dly_code
   * - dac.json
     - ``vddq``, ``codes`` 0..255, ``threshold_below_vddq_v``, ``settle_tau_s``,
       ``settle_up_tail_tau_s``, ``settle_up_tail_fraction``, ``settle_down_tail_tau_s``,
       ``settle_down_tail_fraction``, ``settle_half_lsb_s``
     - threshold of every code, and its settling after a step up or down in code; no ideal LSB
       is assumed anywhere
   * - slicers.json (optional)
     - ``offset_mv`` per slicer (ep, en, op, on, el, ec, eh), ``noise_mv``
     - input-referred offsets before trim, and slicer noise for the estimate
   * - aperture.json (optional)
     - ``even_data_s``, ``aperture_s``, ``offset_v``, ``gain`` and ``kicked_offset_v`` per slicer
     - written by the aperture bench; the benches pass ``even_data_s`` as ``--aperture-ps`` and
       the file as ``--comparator``
   * - tail.json (optional)
     - ``corner``, ``vddq``, ``pole_codes`` 0..7, ``lsb_v`` and ``r`` per pole code
     - the tail network's amplitude step LSB_t and pole r at each pole code, from the tail bench
       (``python3 -m coeffshift.tail table``); given as ``--tail``, it turns on the tail's
       training and its cancellation at the comparators

``python3 -m coeffshift.blockrun`` turns the benches' raw results (an ngspice ``wrdata`` file of the
lone one, ``code volts`` lines of the DAC run, ``code seconds`` lines of the strobe-path run) into
these files and reads each one back.

3. Pulse response
=================

The pulse response of one symbol of half the swing is p(t) = (v_lone_one(t) − v_zeros) / 2, and
a bit sequence b_k = ±1 gives y(t) = mid + Σ b_k p(t − k·UI) with mid = (v_ones + v_zeros) / 2.
Every phase of the taps must sum to half the swing, (v_ones − v_zeros) / 2. The model checks this
at 64 phases across one UI and stops when any sum is more than 3 % of half the swing away, which
catches a record cut before its tail has settled, a wrong DC level and a run that is far from
linear.

An even bit starting at t_n at the driver is sampled at t_n + clk_even_rise_s(code) + aperture.
The sampled bit is the one whose pulse is largest at that instant, so an instant beyond one UI
samples a later bit. Both halves sample at the same phase of their own bits.

The aperture is the even data slicers' sampling instant after the clk_even crossing at half the
supply. The aperture bench finds it at each corner by moving ramps on the pad across the clock
edge. A rising ramp is decided as one when it crosses the threshold after the sampling instant,
and a falling ramp the other way round. A constant input offset parts the two flips by equal
times, so the instant is their mean and the offset is half their distance times the slope.
Undisturbed means with the slicer clocks held low, as in the pulse run.

4. Threshold codes
==================

Code 0 is VDDQ and a larger code is a lower threshold, so raising a threshold by h1 subtracts h1
from its code. Every code is the full-width integer sum below, clamped once to 0..255. The error
slicers' expected level L depends on the case (section 5), and off is 8 LSB by default (SEARCH_OFFSET, 4 LSB, through the pole search).

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Slicer
     - Code
     - Threshold
   * - ep, op
     - vref − h1 + trim
     - Vref + h1 (after a one)
   * - en, on
     - vref + h1 + trim
     - Vref − h1 (after a zero)
   * - el, ec, eh
     - c + off + trim, c + trim, c − off + trim
     - L − off, L, L + off
   * - centre c, one level
     - vref − one ∓ h1
     - L = Vref + one ± h1 (after a one, after a zero)
   * - centre c, zero level
     - vref + zero ∓ h1
     - L = Vref − zero ± h1 (after a one, after a zero)
   * - VCAL
     - vref
     - Vref

Calibration sets each trim to the code nearest the point where the slicer, fed from VCAL, flips.
A crossing beyond ±15 codes is a calibration failure.

5. Adaptation
=============

5.1 Update
----------

The update follows The Log-Log LMS Algorithm (S. S. Mahant-Shetti, S. Hosur, A. Gatherer),
section 2, equations (3) to (6), in which datum and error are quantised to powers of two so that
every correction is a word with a single set bit. Each kept sample, with error sign σ, exponent
bit x and previous bit s = ±1, contributes the step below with Δ = 2^(k+x) LSB. A word updates
every accumulator once, by the sum of its kept samples' steps rounded to the nearest signed power
of two as the paper's modified form (equation (5)) rounds a sum of terms, so that the update is
again a word with one set bit.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Accumulator
     - Update
     - Converges to
   * - h1
     - + σ·s·Δ, every case
     - first post-cursor
   * - one
     - + σ·Δ, one-level cases
     - cursor above the midpoint
   * - zero
     - − σ·Δ, zero-level cases
     - cursor below the midpoint
   * - vref
     - after each word's update, half of (one − zero) in steps of 2^k, truncated toward zero,
       towards vref − (one − zero) / 2 in code, with one and zero stepped alongside so that
       neither absolute level moves
     - eye midpoint

σ is +1 when the centre error slicer reads one. x is the high slicer's decision when σ = +1 and
the inverse of the low slicer's when σ = −1, so x = 1 means that the error's magnitude exceeds
off. dLev is the mean of the one
and zero levels. The four cases (one level after a one, one level after a zero, zero level after
a one, zero level after a zero) hold 256 words each in that order. The first 96 words after a
switch are dropped, and a sample is kept only when its decided bit and the decided bit before it
match the case. A new case reaches the codes of word 7 of its block, and a word's update reaches
the codes of the 12th word after it (``latency_words`` of 11). The logic's data slicers see the
update in the 11th word and its error slicers in the 13th, and a new case reaches them at word 5
(doc/logic.rst, section 7), so the model's single latency stands between them.

Every threshold follows its code as the dac bench measured it. After a step of Δ in code the
threshold moves as Δ·(1 − (1 + a)·exp(−t/τ) + a·exp(−t/τ_a)), where τ is the main time constant
and a and τ_a describe an overshoot of the step up or the step down in code. The lane tracks these
states bit by bit, so a sample taken soon after a case switch sees a threshold still on its way.

5.2 Changes from the published algorithm
----------------------------------------

The published update serves a 10-tap linear equaliser with 32-bit data and a step of 2^−11. The
receiver has one decided bit a sample and three comparators on the error, so the following
changed.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Published
     - Here
     - Reason
   * - Q(x) is the power of two nearest a multi-bit datum
     - Q(x) is the sign of the decided bit
     - data are one bit
   * - Q(μe) is taken from an ADC word
     - sign from the centre slicer and one exponent bit from slicers at L ∓ off, so Q(e) has
       a magnitude of 2^k or 2^(k+1) LSB
     - three comparators replace the ADC; at 3 mV and off = 24 mV the error rounds to 16 or 32 mV
   * - error against a desired signal
     - error against the expected level L of the case, chosen by the decisions
     - the lane has no training sequence
   * - every tap updated every sample
     - one case at a time, samples kept only when bit and previous bit match, 96 words dropped at
       each switch, and one update a word by the rounded sum of its kept samples' steps
     - one set of error slicers serves four levels, the drop covers the code latency and the
       error DACs' settling, and one one-hot add a word per accumulator leaves the logic's last
       LMS stage room in its setup timing
   * - step 2^−11, 32-bit words
     - k = −5, accumulators with 5 fractional bits above the code
     - settles within 20,000 words while the dither stays below one LSB
   * - modified form (equations (5), (6)) rounds a sum of terms
     - the sum of a word's kept steps is rounded to a power of two
     - each sample's product is already one set bit, and the word's sum is rounded once
   * - no reference adaptation
     - Vref steps to the midpoint of the two levels
     - the untrimmed termination moves the midpoint by up to 40 mV

Nothing in the update draws a random number, so the logic can match it bit for bit on the same
decisions. ``tests/cases/lms_vectors.json`` holds 1,088 words of decisions from the synthetic case
with the accumulators after every word, and the model's tests replay it.

5.3 Registers
-------------

The model's register defaults are as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Register
     - Default
     - Note
   * - k (step exponent)
     - −5
     - an update is 2^(k+x) LSB
   * - error offset off
     - 8 LSB
     - 24 mV at 3 mV
   * - case length, words dropped
     - 256, 96
     - BLOCK up to 1023 and at least DROP + 16, DROP up to 255
   * - h1 presets
     - 12, then 24
     - the second is used when the first scan finds no window
   * - Vref, level presets
     - 83, 40
     -
   * - trim range
     - ±15
     -

5.4 Tail equaliser
------------------

The tail network adds a decaying sum of past decisions to every comparator. In the model every
comparator (data and error slicers, both halves) compares y(n) − A·x_t(n) with its threshold,
where x_t(n) = d(n−2) + r·x_t(n−1) runs on the lane's own data decisions d = ±1 in bit order, r is
the table's pole of the pole code in force and A = tail_code·LSB_t·g_t. The comparators have no
tail input yet, so the tail's weight at the comparator, g_t, is a stand-in of 1. The output says
so with the line "tail weight g_t = 1 (stand-in)". A lane without a table has no tail.

The amplitude A follows the log-log LMS of the other taps, here with a multi-bit datum as in the
published algorithm. The logic's regressor is a 15-tap sum over the decisions from d(n−2) on, x = Σ
c_j·d(n−2−j), with integer taps c_j = round(16·r^j) at the tt poles (0.1096, 0.5040, 0.5771,
0.6512, 0.7417, 0.7954, 0.8381, 0.8988), so abs(x) ≤ 126. x is rounded to the nearest power of two,
2^q, with q = m + 1 when bit m − 1 of abs(x) is set and q = m otherwise, m = ⌊log2 abs(x)⌋, and x =
0 gives no update. The amplitude accumulator has 7 code bits above 9 fractional bits (tail_code is
its top 7 bits). It moves by 2^(TAIL_STEP + 2 + x_e + q) in the search and by 2^(TAIL_STEP + x_e +
q), four times finer, in the last adaptation, x_e being the error's exponent bit, up when the
error's sign equals the sign of x and down otherwise, saturated to 0 and 2^16 − 1. The tail
cancels A·x_t, so the error carries (a − A)·x_t and A follows sign(e)·sign(x). Each word's update
reads the word's last kept sample, its error's sign and exponent, and the decisions of x come from
that word and the word before it.

The pole is found by a search. Each pole code from 0 to 7 in turn starts the amplitude at its
preset (24), lets it adapt on ADAPT kept samples (256) and then sums the error exponents of COUNT
more (128). The pole code with the least sum wins, a tie going to the lower code, and the
amplitude it had at the end of its count is restored. Through the search the low and high error
slicers sit at L ∓ SEARCH_OFFSET (4 LSB) instead of L ∓ off. The offset reaches the codes with the
phase, at the latency of a case switch (word 7 of the search on, and back on word 7 of the last
adaptation). At ±8 LSB the sums tie at 0 for pole codes 0 to 4 and the search keeps pole code 0
(section 11). h1, the levels and Vref are held through the
search, so that their settling does not move with the pole. The last adaptation then runs every
tap, the tail's amplitude at the chosen pole included, for TAIL_WORDS words (4096). A search that
lasts TAIL_TIMEOUT·256 words (16,384) fails training. Every word carries the tag of the phase in
which it entered the LMS, which sets its role as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Tag
     - Role
     - Effect
   * - 0, first and second adaptation
     - none
     - the LMS updates, the tail is left alone
   * - 1, search, before the search is done
     - search
     - the LMS is held, the tail adapts and counts at the pole under test
   * - 1 after the search is done, or 2, last adaptation
     - last
     - the LMS and the tail both update, at the chosen pole

``model/coeffshift/tail_lms.py`` holds the taps, the quantiser, the registers and the search
(``adapt_word_tail``), and the logic bench replays every adapted word through it. Its defaults
are the logic's register resets.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Register field
     - Default
     - Note
   * - amplitude preset
     - 24
     - code at the start of each pole code
   * - TAIL_STEP
     - 0
     - 0..3, scales every amplitude step
   * - ADAPT, COUNT
     - 256, 128
     - kept samples a pole code adapts and counts, in units of 4
   * - SEARCH_OFFSET
     - 4
     - error slicers at L ∓ SEARCH_OFFSET through the search, LSB (TAIL bits 14:10)
   * - TAIL_WORDS
     - 4096
     - words of the last adaptation
   * - TAIL_TIMEOUT
     - 64
     - search time-out in units of 256 words, 8 bits

TAIL resets to 0x9018, so the tail's training is on. ADAPT or COUNT fields of 0 are taken as 1
(4 kept samples). A training start clears the whole search and the amplitude, and the tail code is
0 in FAILED (a search time-out) and while cal_en is high. The model refuses tail registers that
turn the tail on with no tail table, and a case with no table trains with the tail off.

6. Training sequence
====================

Training runs as the logic runs it: calibration, a strobe scan with h1 at its preset and Vref at
its default, 8192 words of adaptation, a second scan, and 16384 more words. A scan holds each
dly_code for 16 words and counts errors with the self-synchronising PRBS7 checker on the
predicted decisions. The trained code is the centre, rounded down, of the longest error-free run
of codes. A scan with no such run moves to the next h1 preset, and a second scan without one
fails training.

With a tail table the second adaptation runs on into the pole search and the last adaptation, with
no restart between them, so no word is dropped and the case blocks run on. The tail code is 0
through calibration, both scans and the first two adaptations, and from the search's first word on
it is the amplitude's code. The tail code and the pole code reach the comparators with the
threshold codes, at the same latency after the word that moved them.

h1 has settled when the threshold offset it gives, read from the DAC table, stays within 2 LSB of
the first post-cursor p(τ + UI) at the trained phase τ until the end of the run. The settling
figure counts words from the start of the first adaptation through the search and the last
adaptation, and the error figure is the largest deviation over the last 1,024 words (one cycle of
the four cases). The specification allows 20,000 words, and the project aims at 5,000 at every
corner.

7. Margins and estimates
========================

The inner vertical margin is the least distance, over the even bits compared, from the sampled
voltage to the threshold that the previous bit selects, negative where a decision is wrong. It is
noiseless. The lane reads it as the comparator sees it, on the differential input (in_p − ref_p
after a one, in_n − ref_n after a zero, both behind their cal muxes) at the aperture.

When the clock rises, the input pair draws channel charge through the cal muxes, and its higher
side draws more. At the aperture both inputs have fallen by about 100 mV, and the differential
is compressed to a gain g of the undisturbed one and shifted by the kick that the other slicers
put on the pad. The aperture bench fits D = g·x + d over its ramps, x being the undisturbed
differential and D the kicked one at the aperture. Its ramps also give the comparator's own input
offset o, so that it decides a one where x + o > 0, which on the kicked input is D > d − g·o. That
decision point, from the aperture run of the same corner, is where the lane's margin, the DR-1
check on the centre error bits and the model's margin are measured from
(``coeffshift.aperture.Comparator``). With that file, model_vmargin_mv is taken on
g·(y − threshold) + d less the decision point of the slicer that the previous bit selects, which
is what the lane reads. model_vmargin_input_mv keeps the margin on the undisturbed input. Both use
``coeffshift.measure`` on the same PRBS7 bits as the lane.

With a trained tail the same margins are also taken with the tail applied, on a pulse whose taps
from h2 on lose A·r^(k−2), A and r being the table's at the trained codes and g_t = 1. The tail's
level is held over each bit, so the loss is a staircase in the sampling phase, constant within
half a UI of each bit's trained phase. The margins without the tail keep the same codes and pulse.

The peak-distortion margin at phase τ is ``p0 - abs(p1 - h1) - abs(mid - Vref) - sum(abs(others))``,
with h1 and Vref read from the applied thresholds. The margin scan evaluates it, and the PRBS7
margin, at every dly_code.

The error rate is an estimate. Each PRBS7 bit contributes Q(margin / σ_v) at every phase, with
σ_v the rms noise at the slicer input (slicer noise from slicers.json is added in quadrature when
given), and the rate against phase is convolved with Gaussian jitter of σ_t rms at the slicer
clock. The blocks bench measures both at its corner (section 8) and passes them as
``--noise-mv`` and ``--jitter-ps``. Without them the model assumes 1 mV and 3 ps, as in the
synthetic cases and the lane bench. The timing margin is the width of the region around the
trained phase where the estimated rate stays at or below 1e−12. Error propagation after a wrong
decision is left out.

8. Noise and jitter
===================

The blocks bench measures the slicer's input-referred noise and the random jitter of the clk_even
rising edge at its corner, and the model's estimates use them. Devices are silent in an ngspice
transient, so both figures come from ``.noise`` runs at operating points frozen at instants of a
transient. These runs use the sparse solver, because KLU breaks ``.noise``. The extractors are in
``python3 -m coeffshift.noise``. Noise below 1 MHz is left out, as it moves offset and phase only
over microseconds and longer.

8.1 Slicer noise
----------------

The +h1 slicer of the even pair is measured on the pair's extracted netlist with its fingers merged
(``build/extracted/slicer_pair_merged.spice``), at the Vref code. A clocked transient with every
slicer of the lane on the pad, and the pad on the threshold, gives the integration window. It runs
from the clk_even crossing at half the supply until the outputs' common mode has fallen by a quarter
of the supply, about the PMOS threshold, where the cross-coupled PMOS pair turns on and regeneration
takes over.

The window is cut into three equal parts. At the middle of each, a frozen run holds clk_even high
and forces dn, dp, outn, outp and the tail node to their transient voltages. The kick is reproduced
by current sinks across both cal muxes, solved by Newton steps until the comparator inputs lie
within 1 mV of their transient voltages. The forcing sources then carry the currents that charge
those nodes, and their noise.

During integration the pair's differential current is integrated on its drain nodes for the
window T before the latch regenerates. The noise charge therefore has the variance of the
current's density weighted by T²·sinc²(f·T), and the signal charge is the pair's
transconductance times T. Over the instants j, each standing for Δt = T/3, the noise referred to
the comparator's differential input is

    σ_D = sqrt(T · Σ Δt·∫ S_j(f)·sinc²(f·T) df) / Σ g_j·Δt

where S_j is the density of the differential current (dn and outn less dp and outp) and g_j its
response to the differential input at 1 kHz. σ_D includes the termination and driver, both cal
muxes and the threshold DAC. Divided by the comparator gain that the aperture bench measures
(section 7), it is referred to the slicer input, where the model takes its margins.

8.2 Noise check
---------------

A transient cannot show device noise, so the check only confirms that the comparator turns an
input noise of the measured size into the same spread of decisions. It runs in the aperture bench,
which measures the slicer noise again from the same runs, and not in the blocks bench, because a
planted fault reruns the blocks bench at every corner. The +h1 slicers of an even and an odd
drawn pair decide in turn on a pad that takes a new level half a period before each decision. A
ramp in 0.5 mV steps first finds each slicer's flip. Each slicer then decides 16 times at each
of five levels from −2σ to +2σ about its flip, with seeded Gaussian noise of σ
(slicer_noise_mv) added to the pad, 160 decisions in all. The noise of each group of 16 is scaled
to exactly zero mean and σ.

A maximum-likelihood fit of the decisions to a Gaussian CDF, with a mean for each slicer and one
common σ, gives the fitted noise. The applied noise is the pooled deviation of the pad voltages read
50 ps before each clock edge about their group means. The circuit's own spread is the same fit on
those pad voltages. It is zero when one threshold sorts every decision of a slicer, and otherwise
comes from the previous decisions (kick and residue), since the devices themselves are silent. The
agreement is the fitted noise over the root sum of squares of the applied and the own spread, with
its standard error from the fit. 160 decisions move the fitted noise by about 10 % from draw to
draw, so the same fit is made on the decisions of ideal comparators, each at its best threshold, on
the same pad voltages. That ratio to the applied noise shows what the draw alone gives.

8.3 Clock jitter
----------------

The strobe path (dqs_rx, dqs_delay at code 32, clk_gen with 180 fF on each clock) is driven as in
the delay bench, through 50 Ω at each pad, with a strobe of 160 mV differential peak to peak and
250 ps ramps, the smallest input of dqs_rx. A transient gives, for every stage on the edges that
make one clk_even rising edge, its crossing of the middle of its swing, its slope there and its
window, the time from leaving its settled level by 10 % of its swing to the crossing.

Every stage after the receiver's first switches. A frozen run forces its output and its inputs,
keeper gates included, to their voltages at its crossing through noiseless resistors switched
from 1 TΩ to 1 mΩ, so the output's source carries the charging current I and its noise. The
stage's time error is the noise charge over its window divided by the charge current,
sqrt(T²·∫ S(f)·sinc²(f·T) df) / I, which equals the noise voltage at the crossing divided by
the slope there. The receiver's first stage is linear and tracks the pads. With both pads at the
strobe's common mode, where its input crosses, its differential output noise is averaged over its
window and divided by its slope. The stages add in quadrature.

Supply, substrate and crosstalk noise, duty-cycle error and the strobe's own intersymbol
interference are not in these figures.

8.4 Figures
-----------

The blocks bench prints the following figures beside the model's, except those of the noise check,
which the aperture bench prints with the slicer noise it applies.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - slicer_noise_mv
     - rms noise at the slicer input, the model's σ_v
   * - slicer_noise_gate_mv
     - the same at the comparator's differential input
   * - slicer_noise_window_ps
     - integration window T
   * - slicer_noise_check_ratio, _ratio_error
     - fitted noise over the applied and own spread, and its standard error
   * - slicer_noise_check_draw_ratio
     - the fit of ideal comparators on the same pad voltages over the applied noise
   * - slicer_noise_check_sigma_mv, _applied_mv, _own_mv
     - fitted, applied and own spread at the pad
   * - slicer_noise_check_decisions, _threshold_misses
     - decisions fitted, and decisions that one threshold on the pad voltage gets wrong
   * - slicer_noise_check_flip_even_mv, _flip_odd_mv
     - flips of the ramp against the threshold
   * - clock_jitter_ps
     - rms random jitter of the clk_even rising edge, the model's σ_t
   * - clock_jitter_receiver_ps, clock_jitter_stages_ps
     - shares of the receiver's first stage and of every later stage
   * - clock_jitter_path_delay_ps, clock_jitter_dly_code
     - delay from the receiver's first stage to clk_even, and the code measured

8.5 Results
-----------

The figures below were made by the blocks bench at each corner, which then ran the noise check as
well, with the slicer pair's extracted netlist and the schematics of the other cells. The timing
margin is the model's estimate at 1e−12 with the measured noise and jitter. With the former 1 mV and 3 ps it was 0.738 UI at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - slicer_noise_mv
     - 0.729
     - 0.816
     - 0.682
   * - slicer_noise_gate_mv
     - 0.633
     - 0.715
     - 0.584
   * - slicer_noise_window_ps
     - 49.9
     - 71.8
     - 35.4
   * - slicer_noise_check_ratio
     - 1.02 ± 0.13
     - 0.86 ± 0.12
     - 0.83 ± 0.11
   * - slicer_noise_check_draw_ratio
     - 0.98
     - 0.93
     - 0.90
   * - slicer_noise_check_own_mv
     - 0.13
     - 0.32
     - 0.22
   * - clock_jitter_ps
     - 1.03
     - 1.24
     - 0.97
   * - clock_jitter_receiver_ps
     - 0.67
     - 0.83
     - 0.57
   * - model_timing_margin_ui
     - 0.785
     - 0.772
     - 0.790

The fitted noise lies within 5 % of what ideal comparators give on the same draw at every corner,
so the lower agreement at ss_hot and ff_cold comes from the 160 decisions and not from the
comparator. The receiver's first two stages give most of the jitter, because the smallest strobe
crosses at only 0.64 mV/ps at the pads.

9. Outputs
==========

codes.json holds the codes the lane is run with (thr_code_ep, en, op, on, el, ec, eh, vcal_code,
dly_code, h1_code, vref_code, one_code, zero_code), the trims, the sampling instant, the applied
thresholds, the budget and the margin scan. The error slicer codes are those of the one level
after a one. The main figures on standard output are these.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - model_h1_settle_words
     - words until h1 stays within 2 LSB of the first post-cursor
   * - model_h1_error_lsb
     - largest h1 error over the last 1,024 words
   * - model_vmargin_mv
     - noiseless inner vertical margin on the lane bench's PRBS7 bits (32 warm-up, 160 compared),
       on the comparator inputs when aperture.json is given
   * - model_vmargin_input_mv
     - the same on the undisturbed slicer input
   * - model_vmargin_pd_mv
     - peak-distortion inner margin at the trained phase
   * - model_timing_margin_ui
     - estimated eye width at 1e−12 with the stated noise and jitter
   * - model_dly_code, model_sample_instant_ps
     - trained code and its sampling instant after the even bit's start
   * - model_tail_code, model_pole_code
     - trained tail code and pole code (with ``--tail``)
   * - model_tail_mv, model_tail_pole
     - A = tail_code·LSB_t·g_t at the trained pole code with g_t = 1, and that code's r
   * - model_tail_fit_mv
     - a of a·r^(k−2) fitted to the taps h2 to h8 at the trained phase and pole
       (``coeffshift.tail.amplitude_at``)
   * - model_vmargin_tail_mv, model_vmargin_input_tail_mv, model_vmargin_pd_tail_mv
     - the three vertical margins with the trained tail applied

With ``--trace FILE`` the learning curves go to a JSON file: ``h1_lsb`` and ``vref_code`` (the
accumulators over their fraction after every adapted word), ``dlev_mv``, ``h1_target_lsb`` (the
first post-cursor at the trained phase) and ``first_words``. With the tail it adds
``tail_code`` (the amplitude accumulator over its fraction), ``pole_code``, ``tail_mv`` (the
amplitude the comparators see, 0 before the search, with g_t = 1), ``search_start`` and
``last_start`` (the first word of the search and of the last adaptation). The blocks bench writes it as trace.json beside codes.json, from the
logic's accumulators when it trains coeffshift_ctrl.

10. Results on synthetic inputs
===============================

No block run existed when this model was written, so the figures below come from the synthetic
inputs in ``tests/cases`` (model, ``python3 -m coeffshift.train`` on each folder, with the
four-stage LMS of 1b957bf). The pulse has
a 140 mV cursor, 40 mV h1 and 70 mV in the other taps at a 500 mV swing, and the three other cases
scale the swing to 545 and 444 mV (termination at 48 and 32 Ω) or move the midpoint 40 mV below
the default Vref. The DAC has a 3.0 mV LSB with a half-LSB bow and the settling that the dac
bench measured at tt.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - synthetic
     - term48
     - term32
     - mid40
   * - dly_code
     - 31
     - 30
     - 30
     - 30
   * - h1 settling, words
     - 882
     - 953
     - 902
     - 937
   * - h1 error, LSB
     - 1.25
     - 0.88
     - 0.51
     - 1.04
   * - Vref error, mV
     - 2.7
     - 1.2
     - 1.8
     - 3.6
   * - inner margin, PRBS7, mV
     - 77.0
     - 83.5
     - 68.3
     - 73.6
   * - inner margin, peak distortion, mV
     - 66.5
     - 76.2
     - 60.1
     - 67.6
   * - timing margin at 1e−12 (estimate), UI
     - 0.65
     - 0.67
     - 0.66
     - 0.65

In the synthetic cases h1 settles within about 1,000 words and then wanders by about one LSB with
the slow beat between the 127-bit pattern and the 1,024-word case cycle. A word's update is the sum
of all its kept samples rounded to a power of two, so that no sample is chosen. Taking only the
word's last kept sample skews the bits after it (the 7 mV pre-cursor) and, on PRBS7, the bit two
before it in the cases after a zero, and it held h1 about 2 LSB low in these cases, so that h1 did
not settle.

The plots of block runs are made by ``make plots``, which runs the blocks bench at tt, ss_hot and
ff_cold and the lane bench at ss_hot into ``build/plots``. ``doc/plots/training.png`` shows h1,
dLev and the tail as trained on the model of each corner
(``tools/plot_training.py``), with the first post-cursor ±2 LSB and the word at which h1_settle
counts h1 settled. The present plot shows the model's own training on the blocks runs of section
11 (``--trained-by model``), because the logic in those runs predates the search offset.
``doc/plots/eye.png`` shows the ss_hot lane's eye on the comparator inputs beside the model's on
the same bits and codes, and the model's bathtub and margin scan (``tools/plot_eye.py``). Both
scripts stop when a margin or settling word they compute differs from the run's own figure.

11. Results with the tail
=========================

The blocks bench makes the tail table at its own corner from the tail network's response at the
eight pole codes (``tail::response`` of the tail bench, without its sweep of levels), and
coeffshift_ctrl trains in Icarus with the tail on (``--tail tail.json --logic``). The lane bench
calls the same block runs without ``-tail``, because the transistor lane has no tail at its
comparators yet. The tail amplitude and the margins with the tail take g_t = 1, a stand-in.

The runs below are ``signoff sim signoff/coeffshift.toml blocks --corner C`` at each corner on
commit 32bd14a, one run a corner, with the slicer pair's extracted netlist and the schematics of
the other cells. The logic in those runs does not have the search offset, the finer last
adaptation or the cleared search yet, so the figures with them come from the model's own training
(``python3 -m coeffshift.train`` without ``--logic``, with the bench's arguments, on the run's
pulse.json, strobe.json, dac.json, tail.json and aperture.json, and its measured noise and
jitter). The logic's figures of the same runs are given beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model's training)
     - tt
     - ss_hot
     - ff_cold
   * - model_dly_code
     - 47
     - 14
     - 35
   * - model_h1_settle_words (specification 20,000, aim 5,000)
     - 885
     - 984
     - 887
   * - model_h1_error_lsb
     - 0.63
     - 1.01
     - 0.98
   * - model_tail_code, model_pole_code
     - 30, 3
     - 46, 1
     - 23, 2
   * - model_tail_mv (g_t = 1), model_tail_fit_mv
     - 18.0, 17.3
     - 19.1, 22.8
     - 19.9, 20.4
   * - model_vmargin_mv, without the tail
     - 79.4
     - 92.0
     - 73.0
   * - model_vmargin_tail_mv, with the tail
     - 103.1
     - 120.1
     - 100.6
   * - model_vmargin_pd_mv, without, with the tail
     - 74.8, 112.3
     - 88.9, 128.5
     - 75.8, 108.7
   * - model_timing_margin_ui
     - 0.788
     - 0.774
     - 0.792

The logic's training in the same runs, without these changes, gave h1_settle 901, 981 and 891
words, h1_settled_error 0.63, 1.01 and 1.03 LSB, tail codes 37, 47 and 29 at pole codes 0, 1 and
0, and margins of 76.8, 92.0 and 73.0 mV without the tail and 97.3, 120.1 and 91.2 mV with it.

The search is judged against the tail trained at each pole code alone (the model's search over
that one code, ``TailRegisters(poles=(p,))``), with the margin model_vmargin_tail_mv on the same
files. The table gives the search's sums of large errors over COUNT at each pole code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Search (model's training)
     - tt
     - ss_hot
     - ff_cold
   * - sums, pole codes 0 to 7, at L ∓ 4 LSB
     - 29 3 12 1 26 40 52 61
     - 38 11 22 37 40 63 60 60
     - 29 2 0 8 11 8 34 45
   * - sums at L ∓ 8 LSB
     - 0 0 0 0 0 5 8 10
     - 5 0 0 0 6 14 27 25
     - 0 0 0 0 0 0 6 10
   * - pole code kept and margin, ∓ 4 LSB
     - 3, 103.1
     - 1, 120.1
     - 2, 100.6
   * - pole code kept and margin, ∓ 8 LSB
     - 0, 97.0
     - 1, 117.6
     - 0, 91.2
   * - best single pole code and its margin
     - 1, 107.2
     - 2, 118.0
     - 1, 99.6

With the search offset the search keeps a pole code within 3 mV of the best at ss_hot and ff_cold,
and 4.1 mV short of it at tt, where pole codes 1 and 3 differ by 2 in their sums of 128 samples.
At ∓8 LSB it kept pole code 0 at tt and ff_cold, 10.2 and 8.5 mV short. On the corner cases of
``tests/cases`` the search keeps pole codes 1, 2 and 1 at tt, ss_hot and ff_cold, at most 2.8 mV
short of the best (``tests/test_model_tail_lms.py``).

On the tail cases (model, ``--tail`` on each folder) tail_none trains the tail code to 0 at pole
code 7 and settles h1 at 956 words. tail_full (a = 90 mV at r = 0.11, 140 codes of the largest
LSB) keeps pole code 3 with tail code 91 (54.5 mV) and a margin of 89.3 mV, where pole code 0
alone reaches its top code 127 and 155.9 mV. At pole code 0 the regressor is about ±16, so each
search step is 1/8 to 1/4 of a code and 256 samples move the amplitude by at most 64 codes from its
preset of 24, and pole code 0 ends its count still rising. h1 leaves its band again in the last
adaptation and settles only at word 31,086. With the logic bench's shorter adaptations (first and
second adaptations of 2,048 to 8,192 words, preset 48, TAIL_WORDS 2,048) training.py keeps pole
code 2 at tail code 94 to 96, and pole code 0 at 127 only after a second adaptation of 16,384
words (model, 1f09f37). Starting every pole code on the first word of a case cycle, so that all
see the same cases (DR-67; tried on the model only and not kept), keeps pole code 1 at 108 or 109
for the same shorter adaptations. Steps scaled up at the pole codes with short kernels (one to
three powers of two more at pole codes 0 to 3; model only, not kept) still keep pole code 2 at 99.
With a tail beyond full scale a pole whose kernel reaches further cancels part of what the
amplitude cannot, so the counts of large errors do not single out pole code 0. The logic bench
holds both cases as listed misses.

12. Limits
==========

The model superposes a pulse response, so it is exact only for a linear path. The slicers decide
at an instant with an input-referred offset and no regeneration of their own. The aperture and
the comparator's kicked gain and offset are inputs, measured at the Vref code, and the same gain
and offset are applied at every threshold. The error-rate estimate assumes Gaussian noise and jitter and right
previous decisions. These figures come from the model and are no measurement of a low error rate.

The tail is modelled as A·x_t taken off every comparator's input at the instant it decides, with
the table's pole and LSB_t and a weight g_t = 1 at the comparator, which stands in until the
comparators' tail input is measured. The margins with the tail take it as constant over each bit.
