dqs_delay: range short of one UI at fs, -40 C and 1.89 V
========================================================

The delay bench at the crossed corners of signoff/crossed/crossed.toml gave a
range of 501.7 ps at fs (27 C, 1.8 V) and 454.6 ps at fs, -40 C and 1.89 V,
against 588 ps at ff_cold. The specification's supply and temperature allow
the second corner, and there a scan over every code cannot be sure of an eye
centre. The cause was not isolated. A likely one is that with the PMOS slow
and the NMOS fast the stages switch low in their swing, where the NMOS gate
capacitors of the load cells are barely inverted, so a cell weighs less than
at ff_cold.

Two sizes of the capacitor were tried, all cells alike:

- 0.7 x 0.6 um: 498.4 ps at fs_cold, 654 ps at ff_cold, largest step 15.4 ps
  at ss_hot.
- 0.7 x 0.7 um: 541.3 ps at fs_cold, 719 ps at ff_cold, largest step 17.2 ps
  at ss_hot.

The second is kept. With it the clock runs of the delay bench reported a
clk_even duty error of -41 ps at ss_hot, which came from the first strobe
period still inside the judged record at code 63 (high time 424 ps, every
later one 499 ps). The bench now judges its clock runs from 4.5 ns and runs
them to 8.3 ns, and the same corner gives -0.8 ps.
