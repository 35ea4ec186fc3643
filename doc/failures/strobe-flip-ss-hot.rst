Strobe flip check: the slicer flips early at ss_hot
===================================================

The flip check drives DQ with a known rising edge through a channel copy, steps dly_code through
eleven codes about the code at which the model places the edge, and reads one slicer pair clocked
by the real strobe path. The model first predicted the flip from its pulse response, its strobe
table and a sampling instant at the clk_even crossing (an aperture of 0 ps, as the lane then took
it). The limit is one delay step.

The slicer flipped early at every corner. Against a predicted code of 32 it flipped at 30 at
ss_hot (−17.6 ps of table time), 31 at tt (−9.5 ps) and 31 at ff_cold (−9.3 ps). With the edge
five codes higher in an earlier run, ss_hot flipped at 36 against 37 (13.5 ps).

Cause. The clk_even edges lay within 1 ps of the model's strobe table (−0.7, −0.6 and −0.8 ps), so
the strobe path was not the cause. The slicer decides on its input 10 to 18 ps after its clock
crossing, which the aperture of 0 ps left out.

Fix. The check runs the aperture bench at its own corner and places the DQ edge at the model's
instant with that aperture (19.96, 28.01 and 12.07 ps at tt, ss_hot and ff_cold). In the whole
run of 65f49d5 the flip code then differed from the model's by +1, +1 and 0 codes (13.3, 17.0 and
0 ps), and strobe_flip_code was met at all three corners.
