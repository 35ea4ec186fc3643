Delay bench: one run a code exceeded its CPU budget
===================================================

The first delay bench ran one transient a code, 64 in one ngspice session
with `alter` on the code ties, and measured the second strobe edge of each.
`signoff sim signoff/coeffshift.toml delay --corner ff_cold` took 147 CPU-s
against the budget of 120. Each code paid its own operating point, up to 740
iterations with gmin stepping, and the 1.2 ns before its measured edge.

The bench now steps the code with PWL sources while the strobe runs, and
holds each code for three periods. A code change half a period before the
measured edge matches separate runs to 0.04 ps at ff_cold and ss_hot. The
code sources must be stiff: through 1 kohm the switch gates bounced and some
steps moved by up to 2 ps, so the bench drives them through 1 ohm, as the
lane ties them. The bench now takes 70 to 80 CPU-s a corner.
