Bias: OTA load mismatch set the LSB 1.5 % low
=============================================

With a W = 1 um, L = 2 um NMOS mirror as the OTA load, the diode side sat
near 0.6 V while the output (nbias) sat near 0.85 V. The drain voltage
difference unbalanced the mirror, and the loop held node x 18 mV above
VDDQ / 3 at ss_hot in the operating point of bias_gen with one thr_dac at
code 100 (schematic). That is a 1.5 % error in the unit current.

The load devices are now DAC unit devices (W = 0.42 um, L = 8 um, four in
parallel), so the diode side runs at nearly the nbias voltage. The error fell
to 2.9 mV at tt, 6.8 mV at ss_hot and 1.9 mV at ff_cold, below 0.6 % of the
unit current.
