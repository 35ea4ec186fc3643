Logic: h1 settling through the tail's pole search
=================================================

The blocks bench with the tail trained (COEFFSHIFT_TAIL=1, one run a corner, the model on
schematic and extracted block runs) gave h1 settling at 917, 8,289 and 25,447 words at tt, ss_hot
and ff_cold, so h1_settle missed the specification's 20,000 words at ff_cold, with a final error
of 1.05 LSB.

Cause. h1 and the levels went on adapting through the pole search, in which the amplitude starts
again from its preset at every pole code, and at ff_cold h1 then dithered down to the lower edge
of its band until word 25,447.

Fix. Not made yet. DR-52 holds h1, the levels and Vref through the search, after the second
adaptation, with a last adaptation of every tap after it and h1_settle counted from the
training's start. Until then the search is not run in the blocks and lane benches.
