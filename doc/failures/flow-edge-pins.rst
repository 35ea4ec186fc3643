Flow: pins at the die edge against the last power strap
=======================================================

The first routed run of coeffshift_ctrl (40 % utilisation, the platform's
core margin of 1 um) went down to 48 violations in the detailed router and
stayed there through every later pass. All 48 were met3 spacing between
VSS and the pins of nets on the right edge of the die. The
platform's met4 straps start at a fixed offset from the core origin, and
with that die the last strap fell on the core edge, so its via stack to
the met1 rails put met3 within spacing of the pins placed on the die edge.
The router cannot move either shape, and each pass took about seven
minutes, so the run was stopped.

CORE_MARGIN is now 5 um, which keeps every pin clear of the straps'
vias. Every later run ended with no violation in the DRC report of the
detailed router.
