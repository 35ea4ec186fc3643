rx_term: long strips spread past the limit
==========================================

The first termination used eight res_high_po strips of 5.73 x 4.4 um. A
plain ngspice operating point of rx_term alone at each corner header gave
40.25 ohm at tt, 47.9 ohm at ss_hot (+19.1 %) and 33.7 ohm at ff_cold. The
hot slow corner sat within 1 % of the +20 % limit. The cause is the body's
temperature coefficient, which adds about 5 % at 125 C on top of the sheet
corner, while the contact heads carry none.

Five strips of 5.73 x 2.25 um replace them. The heads then make up about 30 %
of the value, and the same runs give 40.04, 47.32 (+18.2 %) and 33.77 ohm
(-15.7 %). The channel bench prints rx_term_ohm at every corner.
