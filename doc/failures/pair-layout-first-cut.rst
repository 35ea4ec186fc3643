Pair layout: lost resistor marker and the decap's met3 keep-out
===============================================================

The first slicer_pair written with the drawn thr_dac_core failed LVS
although the DAC passed alone. Both R_T resistors of each DAC came out of
Magic as res_generic_po instead of res_high_po, so thr_p and thr_n matched
nothing. The DAC section writes its own GDS before the pair is built, and
Magic 8.3.629 leaves the poly-resistor marker (86/20) out of any cell it has
already written once in the same session. A one-resistor cell written twice
shows the same loss, and no gds option brings the marker back. The pair
section now saves the DAC's cells and reads them back (writeall, flush)
before placing them, and the pair's GDS then holds the marker.

The same run failed DRC in two places. The met3 straps that carry vss and
vdd from the DAC rails up the outer edges ran 1 um from the cell, inside the
decap's 1.34 um keep-out for unrelated met3 (capm.11), and now run 2 um and
3.2 um out. The threshold wire left the DAC's out pin from the label's
centre, 60 nm above the via pad that the label marks, which read as a met2
notch. It now starts at the label's lower edge, on the pad.
