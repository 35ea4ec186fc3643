Flow: port buffers of the kit's delay cell
==========================================

On main as of 56225c0, bench flow on four threads (run flow-1, ``taskset -c 4-7 signoff sim
signoff/coeffshift.toml flow``) met every row, but its five worst setup paths at the slow corner
were four register reads from reg_addr to reg_rdata (0.235 to 0.268 ns) and Vref into the error
centres of coeffshift_codes (0.249 ns), within 0.3 ns of the clock.

Cause. buffer_ports took the kit's delay cell, sky130_fd_sc_hd__clkdlybuf4s15_1, for all 44 input
and 122 output buffers, and repair kept most of them. The register read crossed two, 0.44 ns at
reg_addr and 0.53 ns at reg_rdata.

Fix. BUFFER_PORTS_ARGS now names buf_4. With the LMS stage 4 register and the narrowed code sums
already in (run A2, 0.089 ns), the buffers alone took the worst read to 0.195 ns (run B1), and
with the repair aiming at 0.3 ns of setup slack (SETUP_SLACK_MARGIN) run flow-2 (7ab7bd4) ended at
0.407 ns, hold 0.208 ns slow and 0.044 ns fast, setup 1.163 ns fast, with no routing or antenna
violation. Hold at the fast corner fell from 0.100 to 0.044 ns once the inputs no longer passed a
delay cell. The project's row flow_setup_slow_room asks for 0.3 ns since.
