Strobe flip check: the slicer flips early at ss_hot
===================================================

The flip bench drives DQ with a known rising edge through a channel copy,
steps dly_code through eleven codes about the code that the model places the
edge at, and reads one slicer pair clocked by the real strobe path. The model
predicts the flip from its pulse response, its strobe table and a sampling
instant at the clk_even crossing (an aperture of 0 ps, as the lane takes it).

The slicer flipped early at every corner, by the codes and table times below.
The limit is one delay step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted code
     - Observed code
     - Table time, ps
     - clk_even against the table, ps
   * - ss_hot
     - 32
     - 30
     - −17.6
     - −0.7
   * - tt
     - 32
     - 31
     - −9.5
     - −0.6
   * - ff_cold
     - 32
     - 31
     - −9.3
     - −0.8

With the edge placed five codes higher in an earlier run of the bench, ss_hot
flipped one code early (36 against 37, 13.5 ps).

The clk_even edges lie within 1 ps of the model's strobe table, so the strobe
path is not the cause. The slicer decides on its input 10 to
18 ps after its clock crossing, or the clocked input crosses the
threshold earlier than the pulse response taken with the clocks parked. The
aperture that the slicer sensitivity bench finds at each corner is the fix,
once the model and the lane take it in place of 0 ps. The row stays open
until then.

The flip bench now runs the aperture bench at its own corner and places the
DQ edge at the model's instant with that aperture (19.96, 28.01 and
12.07 ps at tt, ss_hot and ff_cold). In the whole run of 65f49d5 the flip
code then differs from the model's by +1, +1 and 0 codes (13.3, 17.0 and
0 ps), and strobe_flip_code is met at all three corners.
