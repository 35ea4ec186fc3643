Lane: the drawn pair's fingers past the time-out
================================================

Magic extracts every finger of the drawn pair as a device of its own. Each
thr_dac_core holds 954 of them (255 current units, 510 switches, 16 buffer
devices, dummies and their fingers) where its schematic holds 59 lines with
``m``, so the two pairs of the lane would add about 3,800 devices.

The cost was measured before the pair was finished, with the schematic of
both pairs rewritten so that each ``m`` unit of their DACs became a device of
its own. The tt lane's transient took 440 CPU seconds with the schematic as
drawn in ``m`` form, and the rewritten lane had not finished after signoff's
30 minutes, with ngspice holding 4 GB.

The lane therefore simulates the extracted pair with its parallel fingers
merged by tools/merge_parallel.py. Fingers of one model, w and l that share
gate, bulk and both channel nets become one device with ``m`` and ``mult`` at
their count, and their junction areas and perimeters are averaged, so each
sum is unchanged. Every capacitor Magic found is kept. The pair's own
configuration (signoff/slicer_pair.toml) judges Magic's netlist as it
stands.
