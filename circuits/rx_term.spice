* ------------------------------------------------------------------------------
* rx_term.spice : untrimmed 40 ohm poly termination to vtt
* ------------------------------------------------------------------------------

.subckt rx_term pad vtt vss

* five res_high_po strips in parallel, 200 ohm each with its heads
* Short strips keep the heads, which have no tempco, at 30 % of the value, so
* the hot slow corner stays near +18 %. A zero puts 2.5 mA through each strip.
* The kit model adds about 7 fF of poly to substrate on the pad side.
xr1 pad vtt vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr2 pad vtt vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr3 pad vtt vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr4 pad vtt vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr5 pad vtt vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* wire estimates, pad bus to the strip heads
cwire_pad pad vss 5f
cwire_vtt vtt vss 5f

.ends rx_term
