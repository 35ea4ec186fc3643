Logic: a counting function that hangs Icarus
============================================

The PRBS checker's counts of wrong bits were first written as one automatic function, a tree of
pairs in local arrays, called from the checker's always_comb blocks. Yosys mapped it as expected,
but Icarus 13 never left time 0: the first case of the logic bench ran for 20 minutes without a
word, and a four-line testbench of the checker alone hung the same way.

The same tree written out inside each always_comb block, in arrays of the module, gives the same
counts in Icarus as the chain of adds it replaced (on twenty random words) and in the logic bench
(0 failed checks on 1b957bf).
