Logic: words dropped between the pole search and the second adaptation
======================================================================

The first tail sequence restarted the LMS when the second adaptation followed the pole search,
as at every entry to an adaptation. A restart drops up to five words already in the LMS pipeline,
and how many depends on the FIFO's gaps rather than on the word stream, so lms.py could not
follow it. In the first tail_corner_tt run 16,075 words were adapted and 16,071 updates landed.

The second adaptation now follows the search with no restart, so the case blocks run on and no
word is dropped. The search's choice of pole is made in the stage that counts the large errors, a
stage ahead of the amplitude, so that the word after the last count already takes the chosen
pole.
