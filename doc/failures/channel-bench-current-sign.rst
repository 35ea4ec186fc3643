Channel bench: termination current sign
=======================================

The first `signoff sim signoff/coeffshift.toml channel --corner tt` stopped
with rx_term at -40.04 ohm. ngspice gives a source's current into its
positive node, so the vtt source reads negative while it feeds the
termination. The bench's check that every figure is positive caught it.

channel_ac.sp now divides by -i(vvtt), and the same run gives 40.04 ohm.
