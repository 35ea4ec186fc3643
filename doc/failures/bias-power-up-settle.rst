DAC bias: thresholds far from their codes for microseconds after a fast power-up
================================================================================

No bench started from unpowered supplies, and the datasheet gave no time between the supplies
reaching their range and the release of rst_n. The power-up bench (``make powerup``) ramps vdd
and vddq together from 0 V with bias_gen and every DAC of the lane at code 83. After a 10 ns ramp
every threshold is still about 83 LSB (about 250 mV) from its final value 2.048 µs later, which is
where calibration takes its first count after CAL_SETTLE. A trim searched then would be searched
against a DAC whose current has barely started.

The cause is the bias amplifier's slew. Its tail of about 4 µA charges nbias, which carries the
compensation MIM capacitor and the gates of every DAC unit in the lane, so nbias rises at about
80 mV/µs at ss and −40 °C. The loop stays saturated, with x at VDDQ, until nbias reaches the
reference device's threshold about 9 µs after the ramp there (a rerun of the ss, 1.71 V, −40 °C
deck of that bench with nbias, the tail and x recorded).

The circuit is unchanged. The datasheet requires rst_n low until 20 µs after the supplies are in
range. The power-up bench on 1651027 (slicer pair extracted, the rest schematic) puts the last
threshold within 1 LSB 11.87 / 14.20 / 9.26 µs after a 10 ns ramp at tt / ss_hot / ff_cold,
17.46 µs at ss, 1.71 V, −40 °C and 8.60 µs at ff, 1.89 V, 125 °C. After a 100 µs ramp it is in
the band at most 1.25 µs after the ramp's end. VCAL, with its larger decap, is the last at every
corner. A faster start would need a start-up current into nbias or a larger OTA tail, which
costs standing current.
