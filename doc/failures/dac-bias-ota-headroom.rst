Bias: OTA tail without headroom at 1.71 V
=========================================

The first bias_gen OTA had a pfet_01v8 input pair with its bodies on vddq.
With the inputs at VDDQ / 3 the pair needed about 1.0 V of source-gate
voltage, and the tail node sat at 1.62 V at tt in the operating point of
bias_gen with one thr_dac at code 100 (schematic). At ss_hot that leaves the
tail device about 0.1 V, so it would leave saturation.

The pair is now pfet_01v8_lvt in a well of its own, tied to the tail. The
same operating point puts the tail at 1.13 V at tt and 1.03 V at ss_hot.
