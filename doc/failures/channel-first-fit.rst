Channel: first fit below 10 dB
==============================

The first constants of channel/channel.tcl (trace skin resistance 29 ohm and
dielectric conductance 24.6 mS at 1 GHz) gave 9.96 dB at 1 GHz in an ngspice
AC run between 40 ohm ports, short of the 10 dB floor. They had been read off
a coarse sweep of an ABCD model of the same ladder and rounded down, and that
model agrees with ngspice to 0.01 dB, so the rounding alone caused the miss.

Both trace values were scaled by 1.035 (30 ohm and 25.4 mS), which gives
10.243 dB in `signoff sim signoff/coeffshift.toml channel --corner tt`.
