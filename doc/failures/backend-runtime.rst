Back end: bench over its CPU budget
===================================

The backend bench runs three decks a corner: the even pair's trip staircase (104 clocks), the
pair's resolution run (28 clocks) and the back end on PRBS7 (96 bits, 54 ns). It took 597 CPU
seconds at ss_hot, 722 at tt and 793 at ff_cold in `signoff sim` runs on a busy machine (load 12
to 20 on 8 cores), against a budget of 120.

Where the time goes
-------------------

Every deck is held at the 10 ps step limit, so its cost follows its simulated time. The figures
below come from the ss_hot decks run by hand with signoff's start-up file, at a load of about 12.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Deck
     - CPU s
     - Points
     - Note
   * - trip staircase, 105 ns
     - 74.0
     - 12,330
     - 40,174 iterations, about 0.7 s a clock
   * - back end, first 5 ns
     - 50.0
     - 590
     - 17 s to load and expand, 556 iterations of operating point
   * - back end, 54 ns, in the bench
     -
     - 6,546
     - 25,052 iterations

The back end deck holds about 2,000 transistors and costs about 13 ms an iteration, some 6 CPU
seconds a nanosecond, so the 120 cannot hold while it simulates the 44 ns that 180 compared bits
need behind the pipeline.

Change
------

The deserialisers deliver correct words from the first rx_clk edge after the reset release (at
ss_hot the words at 8.2, 12.2 and 16.2 ns held bits 0 to 23 as sent), so only the first word,
which holds bits decided before the release, is left out as fill. The bench feeds 80 bits in
place of 96 and still compares 9 words (180 bits), now bits 8 to 79. Every deck keeps only the
vectors it reads. The back end deck then takes 5,554 points and 21,320 iterations at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - CPU s before
     - CPU s after
     - Figures changed
   * - ss_hot
     - 596.9
     - 505.3
     - setup_odd_ps 244.7 to 244.9, word_lag 24 to 8
   * - tt
     - 722.3
     - 623.8
     - setup_odd_ps and setup_min_ps 292.1 to 292.2, setup_large_min_ps 336.4 to 336.5,
       word_lag 24 to 8
   * - ff_cold
     - 793.2
     - 647.7
     - setup_odd_ps and setup_min_ps 342.1 to 342.4, setup_large_min_ps 376.1 to 376.4,
       word_lag 24 to 8

The runs before and after were made at different times, the ones before on the busier machine,
so part of the saving is the load. The setup and hold figures are set by edges in the first 34
ns, where the new deck repeats the old one exactly. Only the odd stream's worst setup sat later
(47.5 ns at ss_hot), 0.1 to 0.3 ps below its next edge. Every other figure is unchanged.

Attempts not kept
-----------------

A larger step limit changes what the bench measures. On the ss_hot trip staircase the trip
points were −3.25 and −2.25 mV at 10 ps, −4.25 and −3.75 mV at 20 ps and −4.25 and −4.75 mV at
40 ps, for 74.0, 43.7 and 38.8 CPU seconds. The back end deck at ss_hot with the same stimulus
moved its setups and holds by up to 3.8 ps at 20 ps (16,981 iterations) and 6.3 ps at 40 ps
(14,594 iterations). Both were dropped. These hand runs lacked signoff's start-up file, which
cost them more time to expand the deck, but the trip staircase at 10 ps gave the bench's own
decisions.

Still open
----------

The bench stays above its budget. A shorter back end deck needs fewer compared words (the setup
and hold figures would not move, since they are set within 34 ns), and a cheaper trip search
needs fewer staircase levels. Both change what the bench checks, and the overrun stays in
signoff/pending.
