Logic: alignment after reset at a fixed delay code
==================================================

The first alignment ran right after reset, before calibration and before any
scan, with dly_code at DLY_PRESET (32). On the corner cases regenerated from
block runs with the current-steering thr_dac and the longer dqs_delay, code 32
lies past the error-free window of ss_hot, where decisions of the pattern's
edges come out either way. The logic bench (signoff sim of bench rtl, tt) failed
"words carry the alignment pattern after reset" at corner_ss_hot with the last
four words 0xf803, 0xf803, 0xfc01 and 0xfc01, two rotations alternating. In
the same bench after the change, the scan at the h1 preset found error-free
codes 26 to 56 at tt, 0 to 22 at ss_hot and 13 to 38 at ff_cold. These
windows share no code, so no single preset can serve every corner.

The preset was not moved. After reset the logic now goes straight to
calibration, and the first alignment runs right after the scan at the h1
preset, at the centre of its window and with the codes of that scan, before
the first adaptation. The alignment after the second adaptation stays.
DLY_PRESET now only sets dly_code during calibration, where the slicers see
VCAL and not the data. A write of CONTROL bit 0 runs the same sequence as a
reset. With this order the same bench gave the pattern on word at the end of
both alignments in all seven trained cases, and 0 failed checks of 184.
