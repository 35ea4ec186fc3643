DAC: a code step kicked the shared bias
=======================================

Each thr_dac unit source (W = 0.42 um, L = 8 um) was switched off at its
drain. When a bit turned off, the drain of its units fell towards vss and
their gate charge changed, and that charge was drawn from nbias, which
every DAC of the lane shares. The bias_gen OTA, with a tail of about 4 uA,
took hundreds of nanoseconds to put nbias back. A step on one DAC therefore
moved every other threshold on the same nbias, and the stepped DAC itself
overshot and recovered with the bias (0.24 of the step, 207 ns at tt). In
training, three error DACs step by up to 146 codes together at each case
switch, which would move the data slicers' thresholds by tens of mV for
about 60 words.

The step run of the dac bench (``benches/dac_step.sp``, +h1 DAC of a slicer
pair stepped from code 20 to 150 and back) now also records the idle -h1
DAC at code 76 and VCAL at code 83 on the same nbias. The figure
``step_cross_lsb`` is the larger move of the two against its settled level,
taken from 100 ns after each step. It showed the idle DAC moving 5.0 LSB
and VCAL 3.1 LSB at tt, with the opposite sign after the step down.

thr_dac is now current-steering. Every unit conducts at every code and is
switched to out when its bit is set and to vddq when it is not, by a
second NMOS switch per unit driven from the first inverter of the bit
buffer. The units' drains and gate charge then barely move with the code,
and the dump current returns to vddq outside R_T, so the LSB ratio and the
levels are unchanged. No extra decoupling of nbias was needed.

The dac bench gave the following figures before and after the change, one
``signoff sim`` run of the bench at each corner for each form (schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - dac bench, schematic
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
     - ff_cold before
     - ff_cold after
   * - LSB, mV
     - 3.0107
     - 3.0107
     - 2.8510
     - 2.8511
     - 3.1646
     - 3.1646
   * - h1 largest, mV
     - 189.72
     - 189.71
     - 179.65
     - 179.65
     - 199.43
     - 199.43
   * - h1 step largest, smallest, mV
     - 3.013, 3.010
     - 3.013, 3.010
     - 2.853, 2.851
     - 2.853, 2.851
     - 3.168, 3.164
     - 3.168, 3.164
   * - DNL, LSB
     - 0.0019
     - 0.0019
     - 0.0018
     - 0.0014
     - 0.0027
     - 0.0027
   * - time constant, ns
     - 83.3
     - 83.9
     - 113.7
     - 112.3
     - 60.9
     - 62.3
   * - overshoot after a step up, fraction, ns
     - 0.239, 207
     - none
     - 0.239, 311
     - none
     - 0.264, 136
     - none
   * - within half an LSB after 130 codes, ns
     - 855
     - 468
     - 1,284
     - 626
     - 572
     - 347
   * - idle DAC and VCAL move, LSB
     - 5.03, 3.13
     - 0.006, 0.004
     - 5.27, 3.32
     - 0.005, 0.003
     - 5.04, 3.07
     - 0.008, 0.005
   * - vddq current at code 20, 150, uA
     - 119.8, 188.3
     - 428.9, 428.9
     - 95.7, 150.2
     - 341.1, 341.1
     - 149.6, 235.6
     - 537.3, 537.2

The vddq current is that of the whole step run (bias_gen, VCAL and the
two DACs of the pair). Every DAC now draws its full scale of 255 units
whatever its code, 0.53 uA a unit at tt, so a lane with eight DACs draws
at most 1.08 mA more from vddq than with every code at 0. The lane bench at
tt (schematic, 144 bits compared, no error in either run) gave a receive
energy of 5.89 pJ/bit with the current-steering DACs against 5.14 pJ/bit
before, and an inner vertical margin of 76.6 mV against 75.4 mV.
