Logic: first word of a new case at the edge of the drop
=======================================================

The first logic bench checked that no sample kept by the LMS was decided
under the codes of the case before, and measured where the first word
decided with a new case's codes reaches the logic. With the packer writing
its output register into the FIFO and the codes taking the new case one
cycle after case_index, that word arrived as word 8 of the block, the first
word kept, with no margin against the 8 words that lms.py drops. That check
also counted the codes of the switching cycle as old, so the true margin was
at most one word.

The packer now writes the FIFO from its capture flops, and the codes take
the next case after word 61 of a block, two register stages ahead of the
switch. The bench, with two rx words of deserialiser pipeline between a code
and its decisions, measures word 7 at every case switch and at every start of
an adaptation in all seven trained cases.
