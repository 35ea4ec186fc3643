Pulse run: strobe parked at zero differential
=============================================

The first pulse-response run instanced the whole lane and parked the strobe by pulling DQS_T to
VDDQ and leaving DQS_C on a 1 Mohm resistor. The termination pulled DQS_C to VDDQ as well, so
dqs_rx saw no differential input and the clock tree sat near mid-rail. Its crowbar current and
the lane's 1,400 devices held a 24.5 ns transient past 8 minutes at tt.

The pulse run now instances only the blocks on the pad (termination, bias, VCAL, both slicer pairs
and the error slicers) with their clocks tied low, and runs in about 80 CPU seconds.
