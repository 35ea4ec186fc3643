Strobe flip check: the slicer flips early at ss_hot
===================================================

The flip bench drives DQ with a known rising edge through a channel copy,
steps dly_code through eleven codes about the code that the model places the
edge at, and reads one slicer pair clocked by the real strobe path. The model
predicts the flip from its pulse response, its strobe table and a sampling
instant at the clk_even crossing (an aperture of 0 ps, as the lane takes it).

At ss_hot the slicer read 1 two codes below the predicted code (30 against
32), 17.6 ps earlier in the table, where the limit is one delay step. With
the edge placed five codes higher in an earlier run of the bench it flipped
one code early (36 against 37, 13.5 ps). At ff_cold it flipped one code early
(9.3 ps) and at tt on the predicted code.

The clk_even edges of the same run lie 0.7 ps from the model's strobe table,
so the strobe path is not the cause. The slicer decides on its input about
15 ps after its clock crossing at ss_hot, or the clocked input crosses the
threshold earlier than the pulse response taken with the clocks parked. The
aperture that the slicer sensitivity bench finds at each corner is the fix,
once the model and the lane take it in place of 0 ps. The row stays open
until then.
