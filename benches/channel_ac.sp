coeffshift channel loss between 40 ohm ports
* ------------------------------------------------------------------------------
* channel_ac.sp : channel loss and the termination's zero level
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include channel.spice
.include driver.spice

* S21 between 40 ohm ports, S21 = 2 v(far) / v(src)
vsrc  src 0 dc 0 ac 1
rsrc  src near 40
xac   near far 0 channel
rload far 0 40

* a zero at DC into rx_term
vvtt  vtt 0 {vddq}
vdrv  drv 0 {vddq-drv_swing}
rdrv  drv dq_near {drv_ohm}
xdc   dq_near pad 0 channel
xterm pad vtt 0 rx_term

.control
set num_threads=1
op
let zero_drop_mv = 1000*(v(vtt)-v(pad))
let rx_term_ohm  = (v(vtt)-v(pad))/(-i(vvtt))
print zero_drop_mv rx_term_ohm
ac dec 100 10meg 10g
meas ac far_1ghz_db find vdb(far) at=1e9
let loss_1ghz_db = -(far_1ghz_db+20*log10(2))
print loss_1ghz_db
.endc
.end
