=============================
coeffshift crossed corners
=============================

1. Corners
==========

The locked corners pair slow devices with high temperature, low supply and high resistance, and
fast devices with the opposite. The block benches are also run at crossings that the
specification's ranges allow (1.71 to 1.89 V, −40 to 125 °C, every process), with VDD and VDDQ
moving together. These runs are not part of CI. ``make crossed`` runs them through
``signoff/crossed/crossed.toml``, whose rows hold the specification's limits and the project's own
at every one of the following corners.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 16 20

   * - Corner
     - Process
     - VDD, VDDQ (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - −40
     - high
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical
   * - sf_cold
     - sf
     - 1.89
     - −40
     - typical
   * - fs_cold
     - fs
     - 1.89
     - −40
     - typical
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low
   * - ff_rc_high
     - ff
     - 1.89
     - −40
     - high

2. Results
==========

Every figure below comes from one run of ``make crossed`` on 2026-12-20, that is ``signoff sim
signoff/crossed/crossed.toml channel dac delay slicer cal trim`` into build/crossed, with every
block a schematic on nominal devices. The trim bench runs its single nominal sample there, so no
mismatch is drawn and both slicers of the pair read the same offset. Its offset is the pad input
against VCAL at which a slicer turns, before trim. Each row passed every limit of its bench in
``crossed.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 62 14

   * - Corner
     - Bench
     - Figures
     - Result
   * - ss_cold
     - channel
     - rx_term 44.42 Ω
     - pass
   * - ss_cold
     - dac
     - LSB 2.858 mV, h1 top 180.1 mV, h1 steps 2.858 to 2.861 mV
     - pass
   * - ss_cold
     - delay
     - range 770.9 ps, steps 11.11 to 13.05 ps
     - pass
   * - ss_cold
     - slicer
     - clock to Q 203.3 ps
     - pass
   * - ss_cold
     - cal
     - input error 0.649 mV, VCAL ripple 1.043 mV
     - pass
   * - ss_cold
     - trim
     - offset 1.10 mV, trim 0, residual 1.10 mV
     - pass
   * - ff_hot_low
     - channel
     - rx_term 35.94 Ω
     - pass
   * - ff_hot_low
     - dac
     - LSB 2.802 mV, h1 top 176.6 mV, h1 steps 2.802 to 2.805 mV
     - pass
   * - ff_hot_low
     - delay
     - range 850.5 ps, steps 2.80 to 16.30 ps
     - pass
   * - ff_hot_low
     - slicer
     - clock to Q 157.1 ps
     - pass
   * - ff_hot_low
     - cal
     - input error 0.601 mV, VCAL ripple 1.450 mV
     - pass
   * - ff_hot_low
     - trim
     - offset 1.71 mV, trim 0, residual 1.71 mV
     - pass
   * - sf
     - channel
     - rx_term 40.04 Ω
     - pass
   * - sf
     - dac
     - LSB 3.017 mV, h1 top 190.2 mV, h1 steps 3.018 to 3.021 mV
     - pass
   * - sf
     - delay
     - range 1023.4 ps, steps 13.46 to 17.79 ps
     - pass
   * - sf
     - slicer
     - clock to Q 159.6 ps
     - pass
   * - sf
     - cal
     - input error 0.577 mV, VCAL ripple 1.403 mV
     - pass
   * - sf
     - trim
     - offset 1.20 mV, trim 0, residual 1.20 mV
     - pass
   * - fs
     - channel
     - rx_term 40.04 Ω
     - pass
   * - fs
     - dac
     - LSB 2.975 mV, h1 top 187.5 mV, h1 steps 2.974 to 2.977 mV
     - pass
   * - fs
     - delay
     - range 597.3 ps, steps 2.69 to 10.96 ps
     - pass
   * - fs
     - slicer
     - clock to Q 164.3 ps
     - pass
   * - fs
     - cal
     - input error 0.457 mV, VCAL ripple 1.271 mV
     - pass
   * - fs
     - trim
     - offset 2.32 mV, trim 0, residual 2.32 mV
     - pass
   * - sf_cold
     - channel
     - rx_term 39.23 Ω
     - pass
   * - sf_cold
     - dac
     - LSB 3.171 mV, h1 top 199.9 mV, h1 steps 3.172 to 3.175 mV
     - pass
   * - sf_cold
     - delay
     - range 961.2 ps, steps 12.58 to 17.18 ps
     - pass
   * - sf_cold
     - slicer
     - clock to Q 143.3 ps
     - pass
   * - sf_cold
     - cal
     - input error 0.454 mV, VCAL ripple 1.503 mV
     - pass
   * - sf_cold
     - trim
     - offset 1.29 mV, trim 0, residual 1.29 mV
     - pass
   * - fs_cold
     - channel
     - rx_term 39.23 Ω
     - pass
   * - fs_cold
     - dac
     - LSB 3.156 mV, h1 top 198.9 mV, h1 steps 3.156 to 3.159 mV
     - pass
   * - fs_cold
     - delay
     - range 541.3 ps, steps 5.28 to 9.76 ps
     - pass
   * - fs_cold
     - slicer
     - clock to Q 145.6 ps
     - pass
   * - fs_cold
     - cal
     - input error 0.349 mV, VCAL ripple 1.358 mV
     - pass
   * - fs_cold
     - trim
     - offset 2.37 mV, trim 0, residual 2.37 mV
     - pass
   * - ss_rc_low
     - channel
     - rx_term 35.81 Ω
     - pass
   * - ss_rc_low
     - dac
     - LSB 2.834 mV, h1 top 178.6 mV, h1 steps 2.833 to 2.836 mV
     - pass
   * - ss_rc_low
     - delay
     - range 884.0 ps, steps 1.48 to 17.21 ps
     - pass
   * - ss_rc_low
     - slicer
     - clock to Q 208.5 ps
     - pass
   * - ss_rc_low
     - cal
     - input error 0.826 mV, VCAL ripple 1.398 mV
     - pass
   * - ss_rc_low
     - trim
     - offset 1.57 mV, trim 0, residual 1.57 mV
     - pass
   * - ff_rc_high
     - channel
     - rx_term 44.59 Ω
     - pass
   * - ff_rc_high
     - dac
     - LSB 3.168 mV, h1 top 199.7 mV, h1 steps 3.168 to 3.172 mV
     - pass
   * - ff_rc_high
     - delay
     - range 719.2 ps, steps 9.00 to 12.82 ps
     - pass
   * - ff_rc_high
     - slicer
     - clock to Q 121.6 ps
     - pass
   * - ff_rc_high
     - cal
     - input error 0.327 mV, VCAL ripple 1.325 mV
     - pass
   * - ff_rc_high
     - trim
     - offset 2.37 mV, trim 0, residual 2.37 mV
     - pass

The blocks, lane, strobe-path and aperture benches were not run at these corners, and no
mismatch samples were drawn there.

The back-end bench was run once at six of the crossings, on the back end as it is drawn now and
with thr_dac as it was before it became current-steering, through a configuration with the same
corners that was not kept. ``make crossed`` now runs it with the others. Its slicers resolve a
1 mV input, whose extra delay is measured and taken off the setup, and 180 bits pass through it
at each corner (72 data bits and 108 error bits).

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 22 12

   * - Corner
     - Setup, ps
     - Hold, ps
     - 1 mV extra delay, ps
     - Errors
   * - ss_cold
     - 247.4
     - 482.5
     - 89.4
     - 0
   * - ff_hot_low
     - 347.3
     - 498.2
     - 23.7
     - 0
   * - sf
     - 332.3
     - 490.9
     - 36.4
     - 0
   * - fs
     - 343.1
     - 495.8
     - 35.9
     - 0
   * - ss_rc_low
     - 287.8
     - 499.7
     - 51.0
     - 0
   * - ff_rc_high
     - 385.9
     - 488.6
     - 23.7
     - 0

The dac figures above were taken before thr_dac became current-steering. That change leaves the
LSB, the h1 range and the steps as they were at the locked corners (doc/failures/dac-bias-kick.rst),
and it has not been run at the crossings.

3. Mended
=========

The first run at fs_cold gave a strobe delay range of 454.6 ps (``signoff sim
signoff/crossed/crossed.toml delay --corner fs_cold``, schematic), short of one UI, while fs at
27 °C and 1.8 V gave 501.7 ps. The load capacitors of dqs_delay were lengthened from 0.5 to 0.7 um,
which gives the ranges above and 719.2 ps at ff_cold (delay bench, schematic). The delay bench now judges its clock runs
from 4.5 ns, because at code 63 and ss_hot the longer line left the first strobe period inside the
old record. doc/failures/delay-range-fs-cold.rst holds both attempts.

The delay bench was run again at every crossing on cb184e3, with the full-swing loads of
doc/failures/delay-parked-start.rst in dqs_delay (``signoff sim signoff/crossed/crossed.toml delay
--corner NAME``, schematic). The delay rows of the table above are those of the first line. The
new line gave the following, with the first ten edges after a parked strobe at code 63 compared
with the settled delay.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 20 24

   * - Corner
     - Range, ps
     - Steps, ps
     - clk_even duty error, worse of codes 0 and 63, ps
     - First edges from a parked strobe, ps
   * - ss_cold
     - 803.4
     - 7.90 to 17.20
     - −9.44
     - 12.45
   * - ff_hot_low
     - 718.3
     - 6.42 to 14.76
     - 4.81
     - 4.97
   * - sf
     - 704.7
     - 7.12 to 14.79
     - −4.36
     - 5.49
   * - fs
     - 701.8
     - 6.16 to 14.79
     - 4.89
     - 5.33
   * - sf_cold
     - 626.4
     - 6.59 to 13.75
     - −5.57
     - 1.01
   * - fs_cold
     - 606.7
     - 5.20 to 13.43
     - 3.49
     - 0.52
   * - ss_rc_low
     - 934.7
     - 5.65 to 19.80
     - −6.31
     - 6.79
   * - ff_rc_high
     - 550.0
     - 5.14 to 12.42
     - −5.58
     - −1.66

The shortest range at a crossing is now 550.0 ps at ff_rc_high, and fs_cold rose from 541.3 to
606.7 ps. No edge is lost at any crossing.

4. Open points
==============

With the first delay line the clk_even duty error that the delay bench prints was −14.8 ps at
ss_cold and −11.8 ps at sf_cold, against the 10 ps that the timing budget allows at ss_hot. With
the full-swing loads it is −9.44 and −5.57 ps there and within 10 ps at codes 0 and 63 at every
crossing, with −9.44 ps at ss_cold left as the smallest room. The bench reads codes 0 and 63
only. Mid-range codes shorten clk_even's high time beyond 10 ps, most near code 32. The first
edge after a parked strobe at code 63 is 12.45 ps late at ss_cold, where the project's row at the
locked corners allows 2 ps.
