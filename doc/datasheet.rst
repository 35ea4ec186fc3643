=====================================
coeffshift DQ read receiver datasheet
=====================================

1. Description
==============

coeffshift is a read-side DQ receiver for a DRAM interface on SKY130 at 1.8 V (±5 %) from −40 to
125 °C. It takes 2 Gb/s single-ended POD-style data and a forwarded 1 GHz differential strobe. The
strobe is delayed by a switched-load line and split into complementary half-rate clocks. A
half-rate loop-unrolled one-tap DFE resolves each bit with two StrongARM slicers at Vref + h1 and
Vref − h1, and the other half's latched decision selects between them. Three error slicers on the
even half sit at the expected level L and at L ± off, so the error of a kept sample is known as a
sign and a one-bit exponent. The tap h1, the one and zero levels and Vref are adapted by log-log
LMS, so every update adds a word with one set bit.

Every threshold is VDDQ − R_T·I_LSB·code. The unit current is VDDQ·k/R_B from the same poly as
R_T, so the LSB is VDDQ/600 (3.0 mV at 1.8 V) at every process corner.

The receiver has two parts. The analog top (circuits/rx_lane.spice) holds the terminations, the
slicers with their threshold DACs, the strobe path, the DFE muxes and the deserialisers. The even
slicer pair is drawn in Magic (layout/slicer_pair.tcl) and the odd half uses the same layout. The
controller, coeffshift_ctrl (rtl/, SystemVerilog), runs calibration, training and adaptation and
drives every code of the analog top.

2. Operation
============

After power-up, rst_n must stay low until 20 µs after vdd and vddq are within their range. The
bias amplifier slews the DAC units' nbias load from 0 V, and a trim searched before the
thresholds have settled is searched against a DAC whose LSB is still short. After a 10 ns supply
ramp the thresholds come within 1 LSB of their final values at most 17.5 µs after the ramp, and
after a 100 µs ramp at most 1.3 µs after it (power-up bench on 1651027 at tt, ss_hot, ff_cold,
ss at 1.71 V and −40 °C, and ff at 1.89 V and 125 °C, slowest at ss and −40 °C, slicer pair
extracted and the rest schematic).

Training starts by itself when rst_n is released and again at every write of CONTROL bit 0. The
settings that shape a training (presets, steps, word counts, scan and settle lengths, time-outs,
BLOCK and DROP) are taken at that start, so a write during training takes effect at the next
one. The controller first calibrates the seven slicers. cal_en switches every slicer input from the pad to
VCAL, which follows the Vref code, and each slicer's trim is searched until its decisions are ones
half the time. A slicer whose trim reaches ±15 codes without a crossing sets its CAL_FAILED bit
and cal_fail, and the training fails after calibration.

The controller then scans dly_code from 0 to 63 with h1 at its first preset and takes the centre
of the error-free window. If no window is found, the scan is repeated at the second preset. The
word boundary is set next from the alignment pattern (register PATTERN), which the memory
controller must send while STATUS reads phase 3 or 7. No alignment runs before the first scan,
because no single dly_code lies inside the eye with margin at every corner.

Adaptation runs log-log LMS on h1, the one and zero levels and Vref for FIRST_WORDS words, scans
the strobe delay again with the adapted codes, adapts for SECOND_WORDS more words at the new
centre and aligns the words once more. With TAIL bit 15 set, the second adaptation runs on into
the pole search (phase 10), in which h1, the levels and Vref are held and each of the eight pole
codes adapts the tail amplitude and counts its large errors, and the code with the fewest wins.
A last adaptation of every tap (phase 11, TAIL_WORDS words) follows before the alignment. A search
that passes TAIL_TIMEOUT sets STATUS bit 15 and train_fail bit 4, and training stops in phase 9.
The tail code is 0 through calibration, both scans and the first two adaptations, because a
training start clears the tail. In run (phase 8), the codes of the first case are held,
train_done is high, and the PRBS7 checker locks to the incoming words and then counts every
wrong bit once in prbs_errors. After every reset or
training, the word boundary is found again, because the divide-by-4 phase of the word clock
follows the release of rst_n. The sequence, its settle times and time-outs are given in
doc/logic.rst.

Training reaches run only if every phase has passed. A calibration failure, a scan with no
window, a missing alignment pattern or a word time-out each set their own flag in STATUS and on
train_fail, and training stops in phase 9 with train_done low. A failed second scan first returns
dly_code to the first scan's centre, and the windows of both scans stay readable (FIRST_WINDOW,
WINDOW). A training whose first alignment failed goes on, because adaptation does not use the
word boundary, but it too ends in phase 9.

The controller holds a PRBS7 generator whose words the memory controller can write to the DRAM
or loop back. A write to register PRBS with bit 15 set seeds it and puts one 16-bit word a clk
cycle on pattern, bit 0 first, with pattern_valid high. To measure the bit error ratio in run,
the memory controller sends PRBS7, waits for STATUS bit 14 (checker locked), writes CONTROL bit 1
to clear prbs_errors and its saturation flag, and reads PRBS_ERRORS at the end. A count that
would pass 0xffff stops there and sets STATUS bit 13. CONTROL bit 2 clears the failure flags and
CONTROL bit 3 the FIFO overflow flag.

3. Channel
==========

The channel is the project's own RLGC ladder model (channel/channel.tcl, which writes
channel/channel.spice) from the DRAM pad to the controller pad: a 40 ps stub, a 30 ps connector,
a 600 ps board trace and a 100 ps package, with skin-effect R–L and dielectric G–C branches and a
lossless 40 Ω line for the rest of the delay. Each end carries 200 fF of pad and ESD. The loss is
10.24 dB at 1 GHz between 40 Ω ports (channel bench). The DRAM driver is a bench model, a 40 Ω
source with 60 ps edges that pulls the pad 500 mV below VDDQ at DC into the 40 Ω termination. No
compliance with a standard is claimed. The channel's loss against frequency is plotted in
doc/plots/channel_loss.png.

4. Ports
========

4.1 Analog top
--------------

The analog top, circuits/rx_lane.spice, has the ports below. Code buses are vdd-level CMOS inputs
with bit 0 the least significant. Their clock domain is that of the controller output that
drives them. The analog top holds no register with a reset value of its own except the word
clock divider, which rst_n clears.

.. list-table::
   :header-rows: 1
   :widths: 24 8 7 15 46

   * - Port
     - Dir.
     - Width
     - Clock domain
     - Description
   * - dq
     - in
     - 1
     - 2 Gb/s data
     - data pad, 40 Ω poly termination to vtt
   * - dqs_t, dqs_c
     - in
     - 1, 1
     - 1 GHz strobe
     - strobe pads, each with a 40 Ω termination to vtt
   * - vtt
     - supply
     - 1
     -
     - termination supply, tied to VDDQ on chip and kept apart so that its current is counted
       apart
   * - vddq, vdd, vss
     - supply
     - 1 each
     -
     - I/O supply (DACs, VCAL, bias), core supply, ground
   * - ep[7:0], en[7:0], op[7:0], on[7:0]
     - in
     - 8 each
     - clk (static)
     - data slicer threshold codes (even and odd half, +h1 and −h1 slicer)
   * - el[7:0], ec[7:0], eh[7:0]
     - in
     - 8 each
     - clk (static)
     - error slicer threshold codes (low, centre, high)
   * - vc[7:0]
     - in
     - 8
     - clk (static)
     - calibration reference code
   * - cal_en
     - in
     - 1
     - clk (static)
     - input mux select, VCAL when high
   * - dly[5:0]
     - in
     - 6
     - clk (static)
     - strobe delay code
   * - rst_n
     - in
     - 1
     - asynchronous
     - word clock divider reset, active low, released in step with clk_even inside clk_div
   * - rx_clk
     - out
     - 1
     - rx_clk
     - 250 MHz word clock
   * - rx_data[7:0]
     - out
     - 8
     - rx_clk
     - bits e0 o0 e1 o1 e2 o2 e3 o3, e0 earliest
   * - rx_err[11:0]
     - out
     - 12
     - rx_clk
     - error triplet (low, centre, high) of e0 to e3, rx_err[3i+0..2] for e_i

4.2 Controller
--------------

coeffshift_ctrl has the ports below. Every output is registered on clk except reg_rdata, and the
reset values are those held while rst_n is low (Icarus, rtl/ at this release).

.. list-table::
   :header-rows: 1
   :widths: 22 7 7 11 10 43

   * - Port
     - Dir.
     - Width
     - Clock
     - Reset
     - Description
   * - clk
     - in
     - 1
     -
     -
     - 125 MHz controller clock
   * - rst_n
     - in
     - 1
     - async
     -
     - reset, asserted asynchronously, released through a two-flop synchroniser in each domain,
       and held low until 20 µs after the supplies are in range (section 2)
   * - rx_clk
     - in
     - 1
     -
     -
     - 250 MHz word clock from the analog top
   * - rx_data[7:0], rx_err[11:0]
     - in
     - 8, 12
     - rx_clk
     -
     - decisions and error triplets from the deserialisers
   * - reg_addr[5:0], reg_wdata[15:0], reg_we
     - in
     - 6, 16, 1
     - clk
     -
     - register write on the rising edge of clk with reg_we high
   * - reg_rdata[15:0]
     - out
     - 16
     - clk
     - as addressed
     - register addressed by reg_addr, combinational read
   * - thr_code_ep, _en, _op, _on, _el, _ec, _eh
     - out
     - 8 each
     - clk
     - 0
     - threshold codes, saturating sums of Vref, h1, levels and trims
   * - vcal_code[7:0]
     - out
     - 8
     - clk
     - 0
     - the Vref code, so that VCAL follows Vref
   * - cal_en
     - out
     - 1
     - clk
     - 0
     - high during calibration
   * - dly_code[5:0]
     - out
     - 6
     - clk
     - 0
     - strobe delay code
   * - word[15:0], word_valid
     - out
     - 16, 1
     - clk
     - 0, 0
     - aligned word, bit 0 earliest, one a clk cycle
   * - train_done
     - out
     - 1
     - clk
     - 0
     - high in run, which only a training whose every phase passed reaches
   * - cal_fail
     - out
     - 1
     - clk
     - 0
     - a slicer's trim reached ±15 without a crossing
   * - tail_code[6:0]
     - out
     - 7
     - clk
     - 0
     - tail amplitude code, registered with the codes; 0 while cal_en is high, before the pole
       search and after a search time-out
   * - pole_code[2:0]
     - out
     - 3
     - clk
     - 0
     - tail pole code, registered with the codes
   * - train_fail[4:0]
     - out
     - 5
     - clk
     - 0
     - sticky failure flags: bit 0 alignment, 1 scan with no window, 2 calibration, 3 word
       time-out, 4 pole search time-out
   * - prbs_errors[15:0]
     - out
     - 16
     - clk
     - 0
     - saturating count of wrong bits in run from the checker's lock, each bit once
   * - pattern[15:0], pattern_valid
     - out
     - 16, 1
     - clk
     - 0, 0
     - PRBS7 generator word, bit 0 earliest, one a clk cycle while PRBS bit 15 is set

5. Registers
============

The register file holds the settings of training and reads back every result. Access is RW for a
setting, RO for a result and WO for a command (which reads 0). A write to an RO address is ignored.
Reset values were read in Icarus while rst_n was low. Fields not listed read 0. The RW settings
except SLIP and PRBS are taken when a training starts, and each reads back the value written.

.. list-table::
   :header-rows: 1
   :widths: 9 15 8 9 59

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - WO
     - 0x0000
     - bit 0 start a training, bit 1 clear prbs_errors and STATUS bit 13, bit 2 clear the failure
       flags (STATUS bits 5 to 8 and 15, train_fail, cal_fail, CAL_FAILED), bit 3 clear the FIFO
       overflow flag
   * - 0x01
     - STATUS
     - RO
     - 0x0001
     - bits 3:0 phase (section 2 and doc/logic.rst), 4 train_done, 5 cal_fail, 6 scan failed,
       7 alignment failed, 8 word time-out, 9 aligned, 10 second h1 preset in use, 11 FIFO
       overflow, 12 levels or Vref out of range, 13 prbs_errors saturated, 14 PRBS7 checker
       locked, 15 pole search time-out
   * - 0x02
     - STEP
     - RW
     - 0x0000
     - bits 2:0 step, 5 + k with an update of 2^(k + exp) LSB, 0 to 5 (larger writes read 5)
   * - 0x03
     - OFFSET
     - RW
     - 0x0008
     - bits 7:0 error slicer offset, LSB
   * - 0x04
     - H1_PRESETS
     - RW
     - 0x180c
     - bits 5:0 first h1 preset (12), bits 13:8 second h1 preset (24), LSB
   * - 0x05
     - VREF_PRESET
     - RW
     - 0x0053
     - bits 7:0 Vref code of calibration and of the first scan (83)
   * - 0x06
     - LEVEL_PRESET
     - RW
     - 0x0028
     - bits 6:0 one and zero level presets (40), LSB
   * - 0x07
     - DLY_PRESET
     - RW
     - 0x0020
     - bits 5:0 dly_code during calibration (32)
   * - 0x08
     - SLIP
     - RW
     - 0x0000
     - bits 3:0 bit slip of word, 0 to 15; alignment sets it, a write overrides it
   * - 0x09
     - PATTERN
     - RW
     - 0x00ff
     - bits 15:0 alignment pattern, bit 0 earliest; its 16 rotations must differ
   * - 0x0a
     - FIRST_WORDS
     - RW
     - 0x2000
     - bits 15:0 words of the first adaptation (8192)
   * - 0x0b
     - SECOND_WORDS
     - RW
     - 0x4000
     - bits 15:0 words of the second adaptation (16384)
   * - 0x0c
     - SCAN
     - RW
     - 0x4010
     - bits 7:0 words counted at each dly_code (16), bits 15:8 settle words after every change of
       codes or dly_code (64)
   * - 0x0d
     - WORD_TIMEOUT
     - RW
     - 0x0100
     - bits 15:0 clk cycles without a word before the word time-out (256)
   * - 0x0e
     - ALIGN_TIMEOUT
     - RW
     - 0x0400
     - bits 15:0 words before the alignment time-out (1024)
   * - 0x0f
     - DROP
     - RW
     - 0x0060
     - bits 7:0 words dropped after every case switch (96); must cover the codes' latency and the
       error DACs' settling
   * - 0x10 to 0x16
     - TRIM_EP .. TRIM_EH
     - RO
     - 0x0000
     - trims of ep, en, op, on, el, ec, eh, two's complement, sign-extended
   * - 0x17
     - CAL_FAILED
     - RO
     - 0x0000
     - bits 6:0 one a slicer, ep (bit 0) to eh (bit 6)
   * - 0x18 to 0x1f
     - CODE_EP .. CODE_EH, VCAL
     - RO
     - 0x0000
     - bits 7:0 codes as driven
   * - 0x20
     - DLY_CODE
     - RO
     - 0x0000
     - bits 5:0 dly_code as driven
   * - 0x21
     - H1
     - RO
     - 0x0000
     - bits 10:0 h1 accumulator, five fractional bits
   * - 0x22, 0x23
     - ONE, ZERO
     - RO
     - 0x0000
     - bits 13:0 level accumulators, five fractional bits, sign-extended to 16 bits
   * - 0x24
     - VREF
     - RO
     - 0x0000
     - bits 12:0 Vref accumulator, five fractional bits
   * - 0x25
     - WINDOW
     - RO
     - 0x0000
     - error-free window of the scan under way or last ended, bits 5:0 first code, bits 14:8
       length
   * - 0x26
     - PHASE_WORDS
     - RO
     - 0x0000
     - bits 15:0 words spent in the current phase
   * - 0x27
     - PRBS_ERRORS
     - RO
     - 0x0000
     - bits 15:0 as the port
   * - 0x28
     - BLOCK
     - RW
     - 0x0100
     - bits 9:0 words a case holds in adaptation (256), up to 1023; taken and read back as at
       least DROP + 16
   * - 0x29
     - CAL_SETTLE
     - RW
     - 0x0100
     - bits 9:0 settle words before the first count of each slicer in calibration (256)
   * - 0x2a
     - PRBS
     - RW
     - 0x007f
     - bits 6:0 generator seed, latest bit in bit 0 (0x7f; 0 is taken as 0x7f), bit 15 generator
       on; a write restarts the generator from the seed
   * - 0x2b
     - FIRST_WINDOW
     - RO
     - 0x0000
     - error-free window of the first scan, as WINDOW
   * - 0x2c
     - TAIL
     - RW
     - 0x9018
     - bits 6:0 tail amplitude preset (24), 9:8 TAIL_STEP (0), 14:10 SEARCH_OFFSET, the error
       slicers' offset in LSB through the pole search (4), 15 tail training on
   * - 0x2d
     - TAIL_SEARCH
     - RW
     - 0x2040
     - bits 7:0 ADAPT and 15:8 COUNT, kept samples of each pole code that settle its amplitude
       and that count its large errors, in units of 4 (256 and 128); 0 is taken as 1
   * - 0x2e
     - TAIL_WORDS
     - RW
     - 0x1000
     - words of the last adaptation (4096)
   * - 0x2f
     - TAIL_TIMEOUT
     - RW
     - 0x0040
     - bits 7:0 pole search time-out in units of 256 words (64)
   * - 0x30
     - TAIL_STATE
     - RO
     - 0x0000
     - bits 6:0 tail amplitude code, 10:8 pole code
   * - 0x31 to 0x3f
     -
     - RO
     - 0x0000
     - unused

6. Blocks
=========

Each leaf block is one SPICE file under circuits/. The sub-blocks strongarm, sr_latch, thr_dac,
cal_mux, flop and latch are included by the leaves. The drawn pair uses the device-only
subcircuits strongarm_core, sr_latch_core, thr_dac_core and cal_mux_core, and the undrawn copies
(the error slicers and the VCAL DAC) use the same devices with wire estimates taken from the drawn
pair's extraction.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Design
   * - rx_term
     - five res_high_po strips in parallel, heads included, 40 Ω at tt
   * - bias_gen
     - VDDQ/3 divider, OTA and reference device forcing it across R_B, mirrored through nbias
   * - thr_dac
     - 8-bit binary current-steering NMOS DAC into 5.7 kΩ R_T with 14.6 pF MIM decap to vddq,
       each unit steered to R_T or dumped to vddq so that nbias sees the same load at every code
   * - vcal_gen
     - twin of thr_dac with 51 pF in all on VCAL for the kickback of every slicer
   * - cal_mux
     - two transmission gates, pad in operation and VCAL in calibration; a matching mux on the
       threshold side gives both comparator inputs the same source impedance
   * - slicer_pair (drawn), err_slicers
     - NMOS-input StrongARM with an SR latch behind two inverters, one thr_dac and two cal_mux
       a slicer
   * - dfe_mux
     - static 2:1 mux into a latch transparent while its clock is high; the three error muxes
       have their select tied to dp, so each error bit takes the same latch as the even data
   * - deser4
     - four-flop shift register and four-flop parallel load, static, each bank on one pair of
       clock phases, with the shift phases timed so that the first capture sits in the latch
       output's valid window
   * - clk_div
     - reset synchroniser on clk_even and the load and word clocks
   * - dqs_rx
     - NMOS pair with poly loads and CMOS stages
   * - dqs_delay
     - 16-stage inverter chain with 6-bit binary-weighted loads, each a transmission gate into an
       NMOS gate capacitor that swings rail to rail
   * - clk_gen
     - pass-gate phase splitter and tapered buffers, cross-coupled between the halves
   * - tail_eq
     - 6-bit unit-current DAC steered into one differential RC by the latched decisions, each
       half's decision through branch switches clocked by skewed copies of the other half's
       clock; pole_code picks a tap of a poly chain through a PMOS tree; an NMOS source-follower
       pair a half. Its summing into the thresholds is not built (doc/failures/tail-threshold-summing.rst)

The delay line's loads carry no charge from one edge to the next, so its delay does not depend
on the strobe's history. Its delay bench runs on commit cb184e3 (schematic) gave the following,
with the first ten edges after a parked strobe at code 63 compared with the settled delay.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Delay at code 0, dly_in to clk_even, ps
     - 973.2
     - 1,272.8
     - 759.6
   * - Range, code 0 to 63, ps
     - 696.6
     - 934.4
     - 549.9
   * - Step, smallest to largest, ps
     - 7.08 to 14.71
     - 5.55 to 19.85
     - 5.23 to 12.50
   * - clk_even duty error, worse of codes 0 and 63, ps
     - 5.21
     - 7.51
     - −7.39
   * - First ten edges from a parked strobe against the settled delay, ps
     - 5.25
     - 6.88
     - −1.66
   * - Edges lost from a parked strobe
     - 0
     - 0
     - 0
   * - dqs_delay power at code 0 and 63, mW
     - 0.695, 1.488
     - 0.652, 1.385
     - 0.741, 1.607

Between the end codes the duty error grows past the timing budget's 10 ps at every corner, most
near code 32.

Only the first edge after a parked strobe is late, because every loaded node then starts exactly
at its rail, where later edges find it a few mV short (doc/failures/delay-parked-start.rst).

7. Drawn slicer pair
====================

The even slicer pair is drawn in Magic by layout/slicer_pair.tcl from the kit's device generators
and is 136.84 × 170.9 µm (23,386 µm²). Its two halves are mirror images, each a threshold DAC
below its slicer, and the clock reaches both comparators along equal branches from the axis. The
DAC's current units form a common-centroid array with dummies, and the comparator's input pair is
drawn A B B A with dummies. The pair passes DRC and LVS in its own configuration
(signoff/slicer_pair.toml), and both halves of the lane simulate its extracted netlist, with
parallel fingers merged. doc/extraction.rst describes the layout, the netlists and what
extraction moves, and the picture is doc/plots/slicer_pair.png.

.. image:: plots/slicer_pair.png
   :width: 60 %

8. Logic
========

coeffshift_ctrl (rtl/, SystemVerilog) packs the deserialised bits, carries them to the 125 MHz
controller clock through a Gray-pointer FIFO, calibrates the seven slicers, trains the strobe
delay, adapts h1, the one and zero levels and Vref by log-log LMS, searches the tail's pole and
trains its amplitude, and sets the word boundary from a known pattern. Each word updates the
accumulators once, by the sum of its kept samples' steps rounded to a power of two, in a pipeline
of four stages. Its training sequence, adaptation table and time-outs are given in
doc/logic.rst. The logic bench (rtl) runs it in Icarus around the model of each corner, and the
blocks and lane benches train it in Icarus on the model of their own corner before the lane runs
with its codes. The lane and back-end benches send the bits of its PRBS7 generator, which
tb/pattern_words.py reads from the pattern port in Icarus, and these equal bench::prbs7 from seed
0x7f (tests/test_pattern_words.py). Yosys maps it to 10,656 sky130_fd_sc_hd cells and 102,373 µm²
of cell area (``make synth`` on 1f09f37), of which coeffshift_lms takes 2,360 cells and
coeffshift_tail 1,464.

The stock OpenROAD flow scripts place and route it for sky130hd from flow/config.mk and
flow/coeffshift_ctrl.sdc (``make flow``, bench flow) on a die of 554 × 554 µm at 40 % utilisation,
each block mapped by abc on its own.
clk (125 MHz) and rx_clk (250 MHz) come from different sources with no fixed phase, so they are
asynchronous. The FIFO's Gray pointers, its memory read, its overflow flag and that flag's clear
are the only paths between them, each bounded by a maximum delay on the datapath. Timing is checked
at the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty views with a 5 % derate. The kit has no Liberty
view at 1.71 V and 125 °C, and ss_100C_1v60 is its nearest slow view. The slacks are in the results
table of section 9, and the project's own row asks for at least 0.3 ns of setup slack at the slow
corner. The present logic gave 0.351 ns of setup and 0.336 ns of hold slack at the slow corner and
0.986 ns and 0.051 ns at the fast one, with no routing or antenna violation (bench flow on
f80e5ca, the same logic as 1f09f37), so that row is met. The worst setup paths at the slow corner
are the register read, from reg_addr to reg_rdata within the port budgets. The flow takes at most
four threads (flow/run.sh).

9. Results
==========

The figures of the following table come from one run of ``.ci/run`` (that is ``make test``) on a
clean clone of commit 1f09f37 with an empty HOME on 2026-12-22, which took 30.9 minutes of wall time
and 173.8 CPU-minutes on 8 cores (526 times the reference deck's 19.8 CPU-s on that host) and ended
SIGNOFF OPEN on coeffshift.toml (51 of 54 rows met, 6 of 6 faults caught) and SIGNOFF PASS on
slicer_pair.toml. The three open rows are tail_vmargin, whose tail does not reach the comparators
yet, the tail network's kernel error and the first strobe edge after a parked strobe. The logic
trains the tail's pole and amplitude after the second adaptation, and the blocks bench trains the
tail on the model of each corner. The analog blocks are those of b2d4da5, and every analog row read
the same as in its run. The commits after 1f09f37 add a case to the logic bench (tail_full with both
adaptations at their reset lengths; bench rtl on b16cb6b gave 0 failed checks of 334 in 48 cases,
with 2 listed misses) and change documents. Both slicer pairs of the lane are the drawn pair
(layout/slicer_pair.tcl), simulated from Magic's extracted netlist with capacitance only and its
parallel fingers merged (doc/extraction.rst). Every other block is a schematic in ngspice with
junction areas and estimated wire loads, and the estimates of the undrawn slicers and DACs follow
the drawn pair's extraction. The pair's own bench runs on signoff's extraction of the pair with its
parallel fingers merged in the same way. The lane ran 192 PRBS7 bits at each corner (32 of warm-up)
with the codes that coeffshift_ctrl found in Icarus on the model of that corner, and compared the
144 that the deserialisers delivered after the pipeline filled. That proves no low error rate, and
ngspice's devices are silent in transient. Rates from the model are estimates with the slicer noise
and the clock jitter that the blocks bench measures at each corner (rows below). The lane's margin
is read on the comparator's differential input at the slicer's aperture, which the aperture bench
measures at each corner. The flow rows come from the stock OpenROAD flow at its own slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate, and are given in the tt
column. Limits marked (project) are the project's own rows from the design review, limits marked
(budget) are CPU budgets of the design review, and the others are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 25

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - PRBS7 bit errors (compared bits)
     - 0
     - 0 (144)
     - 0 (144)
     - 0 (144)
     - lane, extracted pair
   * - Inner vertical margin, lane, mV
     - ≥ 30 at ss_hot
     - 75.3
     - 90.3
     - 72.5
     - lane, extracted pair
   * - Inner vertical margin, model, mV
     -
     - 76.8
     - 89.5
     - 75.7
     - model on the lane bench's block runs
   * - Model against lane on the margin, %
     - ≤ 20
     - 2.0
     - 0.96
     - 4.4
     - lane and model
   * - Error bits off their even bit (DR-1)
     - 0 (project)
     - 0
     - 0
     - 0
     - lane, extracted pair
   * - Receive energy, pJ/bit (vtt excluded)
     - ≤ 10 at tt
     - 6.09
     - 5.17
     - 6.94
     - lane, extracted pair
   * - Termination power from vtt, mW
     -
     - 34.5
     - 30.0
     - 39.2
     - lane, extracted pair
   * - Comparator kick at the aperture, median, mV
     -
     - −112.2
     - −99.8
     - −129.4
     - lane, extracted pair
   * - Pad kick at the aperture, mV
     -
     - −9.2
     - −8.8
     - −12.1
     - aperture, extracted pair
   * - Slicer aperture after clk_even, ps
     - −50 to 50 (project)
     - 23.4
     - 33.3
     - 17.7
     - aperture, extracted pair
   * - Offset of the +h1 data slicer at its aperture, mV
     - ±8 (project)
     - −0.79
     - 0.01
     - −1.44
     - aperture, extracted pair
   * - clk_even edge against the model's instant, ps
     -
     - 2.8
     - −0.4
     - 2.7
     - lane, extracted pair
   * - Lane transient, CPU-s a bit
     - ≤ 1.5 (budget, DR-16)
     - 1.98
     - 2.00
     - 2.18
     - lane
   * - Lane bench, CPU-s
     - ≤ 720 (budget)
     - 538
     - 531
     - 592
     - lane
   * - Energy, all ones against all zeros, pJ/bit
     - ≤ 0.5 apart (project)
     - 5.829 against 5.746
     -
     -
     - pattern, extracted pair
   * - Channel loss at 1 GHz, dB
     - 10 to 10.5
     - 10.24
     -
     -
     - channel model
   * - h1 range, mV
     - ≥ 120
     - 189.7
     - 179.7
     - 199.4
     - dac, schematic
   * - h1 step, smallest to largest, mV
     - 0 to 4
     - 3.01 to 3.01
     - 2.85 to 2.85
     - 3.16 to 3.17
     - dac, schematic
   * - DAC settling time constant, ns
     -
     - 88.2
     - 117.4
     - 65.9
     - dac step run, extracted pair
   * - Idle DAC and VCAL moves after a 130-code step, LSB
     - ≤ 0.5 (project)
     - 0.025
     - 0.021
     - 0.030
     - dac step run, extracted pair
   * - Strobe delay range, ps
     - ≥ 500 at ff_cold
     -
     - 934
     - 550
     - delay, schematic
   * - Largest strobe delay step, ps
     - ≤ 25 at ss_hot
     -
     - 19.9
     - 12.5
     - delay, schematic
   * - Strobe delay drift from a parked strobe, code 63, ps
     - ±2 (project)
     - 5.25
     - 6.88
     - −1.66
     - delay, schematic
   * - Strobe edges lost from a parked strobe
     - 0 (project)
     - 0
     - 0
     - 0
     - delay, schematic
   * - Tail amplitude at tail code 63, mV
     - ≥ 25 (project)
     - 39.6
     - 25.6
     - 46.2
     - tail, schematic
   * - Largest tail amplitude step, mV
     - ≤ 1 (project)
     - 0.65
     - 0.55
     - 0.97
     - tail, schematic
   * - Smallest tail amplitude step, mV
     - ≥ 0 (project)
     - 0.63
     - 0.40
     - 0.73
     - tail, schematic
   * - Largest tail LSB over the pole codes, mV
     - ≤ 1 (project)
     - 0.64
     - 0.48
     - 0.93
     - tail, schematic
   * - Tail full scale a/(1−r), mV
     - ≥ 60 (project)
     - 391
     - 357
     - 428
     - tail, schematic
   * - Tail pole, code 0 and code 7, per UI
     - ≤ 0.35 and ≥ 0.85 (project)
     - 0.11 and 0.90
     - 0.18 and 0.93
     - 0.07 and 0.86
     - tail, schematic
   * - Tail kernel against a·r^(k−2), summed error, mV
     - ≤ 2 (project)
     - 3.88
     - 4.21
     - 3.92
     - tail, schematic
   * - Tail tap at k = 1, mV
     - ≤ 0.5 (project)
     - 0.28
     - 0.25
     - 0.35
     - tail, schematic
   * - Tail decision entry after the sampling instant, ps
     - 0 to 70 (project)
     - 3.8 to 27.6
     - 2.7 to 39.8
     - 2.8 to 18.9
     - tail, schematic
   * - Tail energy, buffers included, pJ/bit
     - ≤ 0.3 at tt (plan, no row)
     - 0.099
     - 0.082
     - 0.118
     - tail, schematic
   * - Flip code against the model's, codes
     - −1 to 1 (project)
     - −1
     - −1
     - −1
     - blocks, extracted pair
   * - Pair clock to output at 10 mV, ps
     - ≤ 250
     - 185.2
     - 241.6
     - 144.9
     - pair, Magic's extracted netlist
   * - Slicer clock to output at 10 mV, ps
     - ≤ 250 (project)
     - 189.4
     - 245.7
     - 149.4
     - slicer, extracted pair
   * - Slicer input against VCAL in calibration, mV
     - ≤ 1 (project)
     - 0.30
     - 0.63
     - 0.18
     - cal, extracted pair
   * - VCAL ripple, every slicer clocked, mV
     - ≤ 2 (project)
     - 1.44
     - 1.17
     - 1.79
     - cal, extracted pair
   * - Residual offset after trim, worst (samples), mV
     - ≤ 12
     - 2.81 (20)
     - 2.64 (20)
     - 3.86 (20)
     - trim, extracted pair, mismatch
   * - First capture setup, slicer at 1 mV, ps
     - ≥ 50 (project)
     - 299
     - 254
     - 341
     - backend, extracted pair
   * - First capture hold, ps
     - ≥ 50 (project)
     - 488
     - 484
     - 490
     - backend, extracted pair
   * - Back-end bit errors (compared bits)
     - 0 (project)
     - 0 (180)
     - 0 (180)
     - 0 (180)
     - backend, extracted pair
   * - Slicer input-referred noise, mV rms
     -
     - 0.73
     - 0.81
     - 0.68
     - blocks, .noise frozen in integration, extracted pair
   * - Noise check, fitted against applied
     -
     - 1.02
     - 0.86
     - 0.83
     - aperture, seeded transient, extracted pair
   * - clk_even random jitter, ps rms
     -
     - 1.01
     - 1.23
     - 0.93
     - blocks, .noise at the switching points, schematic
   * - h1 settling, words
     - ≤ 20,000 (≤ 5,000, project)
     - 895
     - 981
     - 886
     - logic trained on the model of the block runs, tail included
   * - h1 error after settling, LSB
     - ≤ 2
     - 0.63
     - 1.01
     - 1.03
     - logic trained on the model of the block runs, tail included
   * - Trained dly_code
     -
     - 47
     - 14
     - 35
     - logic trained on the model of the block runs
   * - Trained tail code at pole code
     -
     - 31 at 3
     - 47 at 1
     - 26 at 1
     - logic trained on the model of the block runs
   * - Inner margin, model, without and with the trained tail (g_t = 1), mV
     -
     - 79.4, 102.8
     - 92.0, 120.1
     - 75.7, 101.2
     - model on the blocks bench's runs
   * - Timing margin at 1e-12 (estimate), UI
     - ≥ 0.3 (stretch)
     - 0.788
     - 0.774
     - 0.790
     - model, with the measured noise and jitter above
   * - Logic bench failed checks (checks)
     - 0
     - 0 (322, one listed miss)
     -
     -
     - rtl, Icarus
   * - Offset beyond the trim range flagged
     - 1
     - 1
     -
     -
     - rtl, Icarus
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - reset, Icarus
   * - Routing violations (flow)
     - 0
     - 0
     -
     -
     - flow, OpenROAD, 5 % derate
   * - Antenna violations (flow)
     - 0
     - 0
     -
     -
     - flow, OpenROAD, 5 % derate
   * - Setup slack, slow, ns (flow)
     - ≥ 0 (≥ 0.3, project)
     - 0.351
     -
     -
     - flow, OpenROAD, 5 % derate
   * - Hold slack, slow, ns (flow)
     - ≥ 0
     - 0.336
     -
     -
     - flow, OpenROAD, 5 % derate
   * - Setup slack, fast, ns (flow)
     - ≥ 0
     - 0.986
     -
     -
     - flow, OpenROAD, 5 % derate
   * - Hold slack, fast, ns (flow)
     - ≥ 0
     - 0.051
     -
     -
     - flow, OpenROAD, 5 % derate

The whole run aims at 30 minutes and 200 CPU-minutes. CPU figures depend on the host, and the run
above was made on a host about three times as fast as the slowest seen, so the whole run and the
CPU budgets of the benches that section 12 lists stand in signoff/pending with the figures of the
slowest host. signoff/pending also lists the inner margin
with the tail equaliser (not built yet) and the first strobe edge through dqs_delay after a parked
strobe (strobe_start_drift). signoff's report labels a row "schematic" whenever its bench simulates
any cell from its schematic, so the lane's rows read "schematic" although both slicer pairs are
extracted. report.json names the extracted cell. Faults planted in CI, in signoff/coeffshift.toml: a
swapped DAC MSB (h1_monotonic), DAC bits 2 and 3 swapped (h1_settle, a model row) and a missing dump
switch (dac_step_cross), each made in the schematic and the drawn DAC alike, a wrong zero-level LMS
sign and a short first calibration settle (both rtl_bench). In signoff/slicer_pair.toml: a missing
clock via in the layout and a bit-2 slip in the DAC's schematic alone (both caught by LVS). All
seven were caught in that run.

10. Training and eye
====================

The learning curves below come from coeffshift_ctrl trained in Icarus on the model of each
corner's block runs, the blocks bench at tt, ss_hot and ff_cold in the whole CI run of fd83af3
(tools/plot_training.py, which ``make plots`` runs on fresh runs). h1 enters the band of ±2 LSB
about the first post-cursor and stays there from the settling word marked in each panel (926,
8,189 and 8,302 words).

.. image:: plots/training.png
   :width: 100 %

The eye at ss_hot is shown next, on the comparator's differential input at the slicer's aperture,
from the lane bench of the same run with the drawn pair's extracted netlist (192 bits simulated,
144 compared, no error), beside the model's eye on the same bits and codes. The bathtub and the
margin scan against dly_code are from the model at the same corner. The bathtub's noise is the
slicer's input-referred noise measured by the blocks bench (0.81 mV rms at ss_hot) and its jitter
the clk_even random jitter measured there (1.24 ps rms). Its error rates are estimates.

.. image:: plots/eye.png
   :width: 100 %

11. Energy by block
===================

The receive energy at tt is broken down by block in the following table, from one run of
``make energy`` (signoff/energy/energy.toml at tt, on the circuits of bd33a35, drawn pair
extracted, other blocks schematic). The run trains the logic on the model, runs the lane, and runs
the same 192 PRBS7 bits with the same codes again with every block fed from its own vdd and vddq
source. Power is averaged over the 142 bits between the first and last compared even samples, and
no bit was in error in either run. The blocks add up to 5.996 pJ/bit, equal to that run's lane
figure within 0.01 %. The termination draws 34.5 mW from vtt, which is counted apart.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Block
     - vdd (pJ/bit)
     - vddq (pJ/bit)
     - Total (pJ/bit)
     - Share
   * - Data slicer pairs with their DACs, even and odd
     - 0.814
     - 0.484
     - 1.298
     - 21.6 %
   * - Error slicers with their DACs
     - 0.640
     - 0.363
     - 1.003
     - 16.7 %
   * - bias_gen and vcal_gen
     - 0.000
     - 0.144
     - 0.144
     - 2.4 %
   * - dqs_rx
     - 0.749
     -
     - 0.749
     - 12.5 %
   * - dqs_delay
     - 0.543
     -
     - 0.543
     - 9.1 %
   * - clk_gen
     - 1.379
     -
     - 1.379
     - 23.0 %
   * - dfe_mux, five
     - 0.215
     -
     - 0.215
     - 3.6 %
   * - deser4, five
     - 0.521
     -
     - 0.521
     - 8.7 %
   * - clk_div
     - 0.144
     -
     - 0.144
     - 2.4 %
   * - Sum
     - 5.005
     - 0.991
     - 5.996
     - 100 %

With the full-swing delay line, a run of ``make energy`` on cb184e3 gave 0.645 pJ/bit for dqs_delay at the
code it trained (47), where the table's run had 0.543 at code 37, and 6.092 pJ/bit for the lane;
at code 37 the delay bench puts the new line 7 % above the old (doc/failures/delay-parked-start.rst).
The strobe path (dqs_rx, dqs_delay and clk_gen) takes 45 % of the energy. Every DAC draws its
full-scale current at every code, because its units are steered rather than switched off.

12. What is not met
===================

signoff/pending lists every item that is not met, with its best figure, and CI prints it. At this
release it holds the following.

- The whole CI run misses the 30 minutes and 200 CPU-minutes that it aims at (DR-48) on the
  slowest host seen: 52.8 minutes of wall time and 308.5 CPU-minutes on 8 cores for b2d4da5 there.
  The run of section 9 took 30.9 minutes and 173.8 CPU-minutes on a host about three times as
  fast. There the lane's transient took 1.98 to 2.18 CPU-s a bit against the 1.5 of DR-16 and the
  back-end bench 220 to 312 CPU-s a corner against its 120, and the lane bench and the trim
  samples kept within their budgets. On the slowest host the lane bench took 1,014 to 1,174 CPU-s
  a corner against its 720, a trim sample 32 to 50 against its 40, and the flow 30.0 minutes of
  wall time against its 15 (doc/ci_runtime.rst).
- The inner margin with the tail equaliser (tail_vmargin, at least 90 mV at every corner) waits
  for the tail's summing inside the comparators, which is not built. The tail network
  (tail_eq) is built, and its own bench misses only the kernel error, at every corner (3.9 to 4.2
  mV against 2, doc/failures/tail-drive-timing.rst). Five summing placements were estimated or
  simulated on one-slicer decks, and none met the kick, the headroom near VDDQ and the tail's
  0.3 pJ/bit together (doc/failures/tail-threshold-summing.rst).
- With a tail beyond full scale (tail_full) the pole search keeps pole code 2 rather than the
  channel's pole code 0, and the amplitude ends at tail code 94 or 97 rather than at its top,
  with the bench's short adaptations and with the adaptations at their reset lengths alike: a
  pole whose kernel reaches further cancels part of what the amplitude cannot, so the counts of
  large errors do not single out the channel's pole (doc/model.rst, section 11). Both checks are
  listed misses of the logic bench.
- The strobe path and energy items of architecture section 12 that are not built yet stand in
  signoff/pending: the receive energy of 4.0 pJ/bit aimed at (6.09 at tt now), the parked strobe
  at dqs_rx, the odd half's aperture and margin, the supply network and the strobe path's fault.
- From a parked strobe the first edge through dqs_delay at code 63 is 5.25 ps late at tt and
  6.88 ps at ss_hot against the project's 2 ps (strobe_start_drift, delay bench on cb184e3,
  schematic); ff_cold meets it, and no edge is lost at any corner
  (doc/failures/delay-parked-start.rst).
- The crossed corners outside CI were not rerun with the drawn pair. Their delay bench was rerun
  with the full-swing delay line, and the clk_even duty error is now within its 10 ps at codes 0
  and 63 at every crossing (−9.44 ps at ss, −40 °C, 1.71 V, doc/crossed_corners.rst), and beyond
  it at mid-range codes, which no bench reads.

The pair's clock to output at ss_hot is 241.6 ps against 250 (pair bench) and the slicer bench's
245.7 ps against its 250, so little margin is left at the slow corner.
