Logic: eight LMS updates chained in one clock cycle
===================================================

The first coeffshift_lms applied a word's kept samples one after the other
within one clk cycle, as lms.py does: h1, the adapted level and the Vref
rebalance for each of eight samples. It matched lms.py on every word of the
logic bench, but ``make synth`` gave 9,630 cells, and OpenSTA on that netlist
with sky130_fd_sc_hd__ss_100C_1v60 and no sizing found a path of about 250
cells and 170 ns against the 8 ns of clk.

The update is now taken in closed form. h1 follows Lindley's recursion for a
saturating sum, one − zero is always −u, 0 or +u, and the count of Vref
rebalances in a word follows a play operator on the word's prefix sums, so it
is computed for all three starting values ahead of time. Five pipeline stages
prepare the word and a sixth applies it with one add a register. The
checker's count, the calibration's ones count, the end of a scan and the
error-slicer centres were registered on the way for the same reason.

The logic bench still finds every accumulator equal to lms.py, now with two
more cases of random decisions that drive h1 into both of its ends. The same
OpenSTA run after OpenROAD's repair_design and repair_timing, without
placement or wire parasitics, ends at 0.0 ns of slack at ss_100C_1v60 with
9,611 cells. The levels and Vref keep the closed form only while they stay 24
and 8 steps inside their ranges. Outside that, adaptation stops with a status
flag, which no case of the bench raises.
