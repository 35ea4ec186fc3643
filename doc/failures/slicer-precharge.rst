Slicer: weak precharge left a residue at the next edge
======================================================

With 1 um precharge devices, a StrongARM with 3 um cross-coupled devices had
its outputs 40 mV apart at the next rising edge at ss_hot (clock-to-Q deck,
1 GHz), because the loser's output and the input-pair drains were still
recovering. The residue favoured the previous decision, and the slicer kept
it against 10 mV of input. The smaller first cut showed the same effect as
5.2 mV of hysteresis in the slow-ramp offset deck at tt.

The output precharge devices are 3 um and the drain precharge devices 2 um.
Both outputs then agree within 0.2 mV at every corner just before the
edge, and the ramp deck shows no hysteresis beyond its 1 mV step.
