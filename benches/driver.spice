* ------------------------------------------------------------------------------
* driver.spice : DRAM output driver, bench model only
* ------------------------------------------------------------------------------
* Benches build the driver as a PWL source between vddq and vddq - drv_swing,
* 60 ps edges, behind drv_ohm. It stands for the DRAM and is no part of the IP.

.param drv_ohm   = 40

* 0.5 V * (40 driver + 1.65 channel + 40 termination) / 40, so that a zero
* sits 500 mV below vddq at the pad at DC
.param drv_swing = 1.0206
