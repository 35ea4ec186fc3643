dqs_delay: strong output buffer made the duty cycle follow the code
===================================================================

Every loaded node of dqs_delay rises more slowly than it falls, because the
NMOS switch and NMOS gate capacitor load a rising node over more of its
swing. Pairs of stages cancel that, but the stage after the last loaded node
sees the slow edge and adds its own share. With the output buffer widened to
2/5.6 um to drive the wire and clk_gen, the clock runs of the delay bench at
ss_hot gave a clk_even duty error of +9 ps at code 0 and +20 ps at code 63.

The output buffer is back at 1/2 um, the size of a stage, so its sensitivity
to the slow edge matches that of the stages. The duty error then moves by
2 ps at most from code 0 to code 63 at every corner.
