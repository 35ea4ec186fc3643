Lane: device bypass stuck the ff_cold slicers
=============================================

ngspice's device bypass with abstol 1e-10 A and vntol 10 µV ran the first 30 ns of the tt lane
in 96.5 CPU-s against 126.3, with clk_even within 0.37 ps and the comparator inputs within
0.58 mV of the full evaluation. The whole lane then took 313, 335 and 333 CPU-s (1.63, 1.75 and
1.73 a bit) at tt, ss_hot and ff_cold. tt and ss_hot compared 144 bits without error, but at
ff_cold both even slicers' latches stayed at one from the third decision on, with the trained
codes and with those of the first run alike. Bypass alone did the same.

Cause. Bypass keeps a device's last linearisation while its terminals move by less than the
tolerance, which a comparator deciding from near balance cannot afford.

Fix. Bypass is left off. The looser tolerances without bypass saved nothing (130.6 CPU-s for the
same 30 ns).
