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

2. Ports
========

The analog top level, circuits/rx_lane.spice, has the ports below. Code buses are vdd-level CMOS
inputs with bit 0 the least significant.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Description
   * - dq, dqs_t, dqs_c
     - in
     - pads, each with a 40 Ω poly termination to vtt
   * - vtt
     - supply
     - termination supply, tied to VDDQ on chip and kept apart so that its current is not counted
   * - vddq, vdd, vss
     - supply
     - I/O supply (DACs, VCAL, bias), core supply, ground
   * - ep0..7, en0..7, op0..7, on0..7
     - in
     - data slicer threshold codes (even/odd half, +h1/−h1 slicer)
   * - el0..7, ec0..7, eh0..7
     - in
     - error slicer threshold codes (low, centre, high)
   * - vc0..7, cal_en
     - in
     - calibration reference code, and the input muxes' select (VCAL when high)
   * - dly0..5
     - in
     - strobe delay code
   * - rst_n
     - in
     - divider reset, active low, released in step with clk_even inside clk_div
   * - rx_clk
     - out
     - 250 MHz word clock
   * - rx_data0..7
     - out
     - bits e0 o0 e1 o1 e2 o2 e3 o3, e0 earliest
   * - rx_err0..11
     - out
     - error triplet (low, centre, high) for each of e0 to e3, rx_err[3i+0..2] for e_i

3. Blocks
=========

Each leaf block is one SPICE file under circuits/. The sub-blocks strongarm, sr_latch, thr_dac,
cal_mux, flop and latch are included by the leaves.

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
   * - slicer_pair, err_slicers
     - NMOS-input StrongARM with an SR latch behind two inverters, one thr_dac and two cal_mux
       a slicer
   * - dfe_mux
     - static 2:1 mux into a latch transparent while its clock is high; the three error muxes
       have their select tied to dp, so each error bit takes the same latch as the even data
   * - deser4
     - four-flop shift register behind a four-stage shift-clock buffer, which places the first
       capture in the middle of the latch output's valid window, and a four-flop parallel load
   * - clk_div
     - reset synchroniser on clk_even and the load and word clocks
   * - dqs_rx
     - NMOS pair with poly loads and CMOS stages
   * - dqs_delay
     - inverter chain with 6-bit binary-weighted switched MOS capacitor loads
   * - clk_gen
     - pass-gate phase splitter and tapered buffers, cross-coupled between the halves

4. Logic
========

coeffshift_ctrl (rtl/, SystemVerilog) packs the deserialised bits, carries them to the 125 MHz
controller clock through a Gray-pointer FIFO, calibrates the seven slicers, trains the strobe
delay, adapts h1, the one and zero levels and Vref by log-log LMS, and sets the word boundary from
a known pattern. Its ports, registers and training sequence are given in doc/logic.rst. The logic
bench (rtl) runs it in Icarus around the model of each corner, and the blocks and lane benches
train it in Icarus on the model of their own corner before the lane runs with its codes.

5. Results
==========

The results of the whole sign-off run are tabled in section 1 of the README, with the run and the
source of each figure. Every figure is from schematics or the model, because no block is drawn yet.
The lane carries 144 compared PRBS7 bits at each corner, which shows that the loop-unrolled DFE
closes in transistors with the codes that the logic found, but proves no low error rate.

The termination draws about 34.5 mW from vtt at the typical corner, which the receive energy
leaves out. Since thr_dac became current-steering, every DAC draws its full-scale current whatever
its code. The dac bench's step run at tt draws 428.9 µA from vddq for two thr_dacs, VCAL and
bias_gen at every code, against 119.8 µA to 188.3 µA before. The lane bench at tt gave 5.89
pJ/bit after that change against 5.14 pJ/bit before it (both lane runs at tt on schematics).
