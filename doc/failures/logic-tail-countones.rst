Logic: $countones in Icarus on the tail's bit planes
====================================================

The first bit-plane sum of coeffshift_tail used $countones on the product of the held decisions
and a plane returned by a function. Icarus 13 gave 31 to 52 for a sum that cannot pass 22 at pole
code 0, and the logic bench found the tail's amplitude off tail.py at the 102nd word of the first
pole search.

A loop that adds the bits one at a time gives the right sum in Icarus and the same cell count in
Yosys, and the logic bench then followed tail.py.
