DAC: a code step kicked the shared bias
=======================================

Each thr_dac unit source (W = 0.42 um, L = 8 um) was switched off at its drain. When a bit turned
off, the drain of its units fell towards vss and their gate charge changed, and that charge was
drawn from nbias, which every DAC of the lane shares. The bias_gen OTA, with a tail of about 4 uA,
took hundreds of nanoseconds to restore nbias. A step on one DAC therefore moved every other
threshold on the same nbias, and the stepped DAC itself overshot and recovered with the bias
(0.24 of the step, 207 ns at tt). In training, three error DACs step by up to 146 codes together
at each case switch, which would move the data slicers' thresholds by tens of mV for about 60
words.

The dac bench's step run (``benches/dac_step.sp``, +h1 DAC stepped from code 20 to 150 and back)
now also records the idle −h1 DAC at code 76 and VCAL at code 83 on the same nbias, and
``step_cross_lsb`` gives the larger move of the two from 100 ns after each step. It showed the
idle DAC moving 5.03 / 5.27 / 5.04 LSB and VCAL 3.13 / 3.32 / 3.07 LSB at tt / ss_hot / ff_cold.

thr_dac is now current-steering. Every unit conducts at every code and is switched to out when
its bit is set and to vddq when it is not, by a second NMOS switch per unit driven from the first
inverter of the bit buffer. The units' drains and gate charge barely move with the code, and the
dump current returns to vddq outside R_T, so the LSB ratio and the levels are unchanged. No extra
decoupling of nbias was needed.

One ``signoff sim`` run of the dac bench at each corner for each form (schematic) gave the
following, before against after, at tt / ss_hot / ff_cold.

- LSB 3.0107 / 2.8510 / 3.1646 mV before and after (2.8511 at ss_hot), h1 largest 189.72 / 179.65
  / 199.43 mV, DNL at most 0.0027 LSB in both.
- Time constant 83.3 / 113.7 / 60.9 ns against 83.9 / 112.3 / 62.3 ns, the overshoot (0.239 /
  0.239 / 0.264 of the step over 207 / 311 / 136 ns) gone.
- Within half an LSB after 130 codes 855 / 1,284 / 572 ns against 468 / 626 / 347 ns.
- Idle DAC and VCAL moves at most 0.008 and 0.005 LSB.
- vddq current of the step run at codes 20 and 150 119.8 and 188.3 uA against 428.9 uA at both
  (tt). Every DAC now draws its full scale of 255 units (0.53 uA a unit at tt), at most 1.08 mA
  more for the lane's eight DACs.

The lane bench at tt (schematic, 144 bits, no error) gave 5.89 pJ/bit with the current-steering
DACs against 5.14, and an inner margin of 76.6 mV against 75.4 mV.
