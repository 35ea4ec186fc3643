DAC layout: latch-up distance, vias under the decap and the spare unit
======================================================================

The first drawn thr_dac_core passed LVS but failed DRC in two ways. Its
current-source array, 53 um wide, had substrate taps only in a ring around
it, and Magic reported 152 places more than 15 um from a p-tap (LU.2) in the
middle of the array. The decap's bottom plate was tied to vddq by via2 under
the MIM at the left edge, which capm.8 forbids within 0.1 um of the cap.

Tap columns now stand in the three gaps beside the two blocks of the array,
the middle one in li only so that the nbias collectors cross it in met1.
The gaps are equal, so the outer unit columns see the same neighbours as the
inner ones. The bottom plates are tied to vddq in the gap between the two
MIM columns, where no cap is above the via.

The array has 256 slots for 255 units. A trial cell showed that a spare
unit with source and drain on vss but its gate on nbias is kept by LVS as
an extra device. The two centre rows are therefore separate tiles, each
finger with its own gate contacts, and the spare's gate goes to vss while
its neighbour across the shared source takes nbias through an li jumper
from the row below.
