Logic: alignment after reset at a fixed delay code
==================================================

The first alignment ran right after reset, before calibration and before any
scan, with dly_code at DLY_PRESET (32). On the corner cases regenerated from
block runs with the current-steering thr_dac and the longer dqs_delay, code 32
sits at the edge of the ss_hot eye, where decisions of the pattern's edges
come out either way. The logic bench (signoff sim of bench rtl, tt) failed
"words carry the alignment pattern after reset" at corner_ss_hot with the last
four words 0xf803, 0xf803, 0xfc01 and 0xfc01, two rotations alternating. The
trained dly_code of the same bench was 39 at tt, 43 at ss_hot and 22 at
ff_cold, so no single preset lies inside every eye with margin.

The preset was not moved. After reset the logic now goes straight to
calibration, and the first alignment runs right after the scan at the h1
preset, at the centre of its window and with the codes of that scan, before
the first adaptation. The alignment after the second adaptation stays.
DLY_PRESET now only sets dly_code during calibration, where the slicers see
VCAL and not the data. A write of CONTROL bit 0 runs the same sequence as a
reset. With this order the same bench aligns every trained case after the
first scan and after training.
