Flow: slow setup room with the PRBS7 generator and the failure flags
====================================================================

The PRBS7 generator, the checker's lock, the failure flags and the settings taken at training
start added about 1,000 cells to the logic of run flow-2, and its flow settings no longer held
the project's 0.3 ns of setup slack at the slow corner. Each run below is ``signoff sim`` of bench
flow with 0 routing and antenna violations.

- merged-1 (9,584 cells, four threads) ended at −0.490 ns. The register read ran from
  reg_addr[3] to reg_rdata[1] through the subtractors that turned the address into a trim or
  code index. Trims and codes are now picked by the low address bits.
- merged-2 (9,370 cells) ended at −1.050 ns. h1's limit test in the LMS update mapped to a ripple
  of eight maj3 cells (0.66 ns each) in the loop from h1 back to h1. The tests are now split at
  bit 6 into two short comparisons and a select.
- merged-3 (9,342 cells, eight threads) ended at 0.198 ns, on word_in_block against DROP in LMS
  stage 1 (0.198 to 0.236 ns) and on the rx_clk reset's release into the packer (0.282 ns). A
  registered "past DROP" flag beside the block counter now takes that comparison off stage 1.
- room-1 (eight threads) ended at 0.172 ns on reads of BLOCK, whose read value, the larger of
  BLOCK and DROP + 16, was formed between the registers and reg_rdata.

In room-2 a write of BLOCK or DROP also writes the larger of BLOCK and DROP + 16 into a register
of its own, so neither the register read nor a training's start compares them. The packer's data
flops lost their reset, which had reached 40 flops from the rx_clk reset's release within one
rx_clk period, and the packer passes no word on until its second completed word, so no word holds
an rx word from before the release. The logic bench gave 0 failures in 214 checks and the reset
test 0 unknown outputs in 19. On four threads room-2 ended at 0.305 ns of setup slack and 0.226
ns of hold at the slow corner, 1.160 and 0.048 ns at the fast one, in 3,372 CPU-s and 1,193 s.
Its worst paths are the LMS update's h1 sum (0.305 ns), the checker's consistency count (0.364 ns)
and the register read (0.432 ns), and the rx_clk reset's release has 1.973 ns to spare.
``make synth`` gives 9,487 cells (10,632 in the flow's own synthesis, 11,485 after repair).
