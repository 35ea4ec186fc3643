Logic: first cut of the tail equaliser over clk at the slow corner
==================================================================

Size. The first coeffshift_tail formed x(n) with c_j = round(32·r^j), added the fifteen table
terms one after another and ran three pipeline stages with registered codes. ``make synth`` gave
10,736 cells against 9,342 without the tail (1,148 in the tail, 114 flops). The table now holds
c_j = round(16·r^j), which still resolves Q(x) from 2^−2 to 2^3, its terms are summed as four bit
planes, the codes come straight from the accumulator and the search's time-out counts in units of
256 words.

Tail paths. The next cut formed the plane sums, the recursion and the search counts in one stage
(10,301 to 10,394 cells). Its first flow run was stopped in detailed routing with −2.76 ns on
tail.x at ss_100C_1v60 after global routing's repair (378 endpoints under the 0.3 ns margin after
CTS, 494 after global routing), on a path from the pole register through the plane select and a
ones count added bit after bit. The ones count is now a tree, the four plane counts are
registered, and the recursion, Q(x) and the update take a stage each. On the tail alone
(synthesised for tt, repair_design and repair_timing at ss_100C_1v60, no placement) the worst path
went from −3.40 to +0.34 ns against an 8 ns clock. Registering the update's one-hot step as well
gave −0.21 ns, because the adder then takes a general operand, and was not kept. ``make synth``
gives 10,545 cells and 101,927 µm².

Open. With that logic, bench flow on two threads (``signoff sim`` of bench flow, 1,946 s and
3,561 CPU-s) routes with no violation, meets hold at both corners (0.197 and 0.033 ns) and setup
at the fast corner (1.091 ns), but leaves −0.409 ns of setup slack at ss_100C_1v60 against the
locked row's 0 and the project's 0.3, where the clean-clone run of 16e63b5 without the tail gave
0.198 ns. No tail path fails. The worst end at lms.vref[11] (−0.409 ns) and at lms.h1 bits 6 to 1
from lms.h1[0] (−0.33 to −0.28 ns), loops of the LMS's last stage with their ripple adders and
limit tests. The same flow with the logic of 16e63b5 gave +0.140 ns after CTS and +0.022 ns after
global routing, against −0.405 and −0.610 ns with the tail, so the tail's 1,200 cells cost those
paths about 0.6 ns. This logic is kept out of rtl/ until the LMS's last stage has room for it
(DR-51).

The blocks bench with this tail trained settled h1 at 25,447 words at ff_cold
(doc/failures/logic-tail-search-settle.rst).
