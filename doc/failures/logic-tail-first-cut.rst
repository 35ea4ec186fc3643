Logic: first cut of the tail equaliser
======================================

Size. The first coeffshift_tail formed x(n) with c_j = round(32·r^j), added the fifteen table
terms one after another, and ran three pipeline stages with registered codes. ``make synth`` gave
10,736 cells against 9,342 without the tail (1,148 of them in the tail alone, 114 flops). The
table now holds c_j = round(16·r^j), which still resolves Q(x) from 2^−2 to 2^3, its terms are
summed as four bit planes, the codes come straight from the accumulator, and the search's
time-out register counts in units of 256 words.

Timing. The next cut formed the plane sums, the recursion and the search counts in one stage, to
save flops (10,301 to 10,394 cells). Its first flow run was stopped in detailed routing, because
global routing's repair had left −2.76 ns against the 0.3 ns margin at ss_100C_1v60, on tail.x
(378 endpoints under the margin after CTS, 494 after global routing). The path ran from the pole
register through the plane select, a ones count added bit after bit and the sum into x. The ones
count is now a tree, the four plane counts are registered, and the recursion, Q(x) and the update
take a stage each. On the tail alone, synthesised for tt, with OpenROAD's repair_design and
repair_timing at ss_100C_1v60 and no placement, the worst path went from −3.40 ns to +0.34 ns
against an 8 ns clock, where coeffshift_lms alone gives +0.33 ns in the same run. Registering the
update's one-hot step as well gave −0.21 ns, because the adder then takes a general operand, so
that change was not kept. ``make synth`` now gives 10,545 cells and 101,927 µm².

Open. With that logic, bench flow on two threads (``signoff sim`` of bench flow at tt, 1,946 s of
wall time and 3,561 CPU-s) routes with no violation and no antenna violation and meets hold at
both corners (0.197 and 0.033 ns) and setup at the fast corner (1.091 ns), but leaves −0.409 ns of
setup slack at ss_100C_1v60 against the locked row's 0 and the project's 0.3, where the clean-clone
run of 16e63b5 without the tail gave 0.198 ns. No path of the tail is among the failing ones: the
worst end at lms.vref[11] (−0.409 ns) and at lms.h1 bits 6 to 1 from lms.h1[0] (−0.33 to
−0.28 ns), both loops of the LMS's last stage with their ripple adders and limit tests. The same flow
on two threads with the logic of 16e63b5 (no tail) reported +0.140 ns after CTS and +0.022 ns
after global routing, against −0.405 and −0.610 ns with the tail (the run was stopped in detailed
routing for time), so the tail's 1,200 cells cost those paths about 0.6 ns. The gap is not
closed, so this logic is kept out of rtl/ until the LMS's last stage has room for it.

Simulator. The bit-plane sum first used $countones on the product of the held decisions and a
plane returned by a function. Icarus 13 gave 31 to 52 for a sum that cannot pass 22 at pole code
0, and the logic bench found the tail's amplitude off tail.py at the 102nd word of the first
search. A loop that adds the bits one at a time gives the right sum in Icarus and the same cell
count in Yosys.

Dropped words. The first sequence restarted the LMS when the second adaptation followed the pole
search, as at every entry to an adaptation. A restart drops up to five words already in the LMS
pipeline, and how many depends on the FIFO's gaps, not on the word stream, so lms.py could not
follow it: in the first tail_corner_tt run 16,075 words were adapted and 16,071 updates landed.
The second adaptation now follows the search with no restart, so the case blocks run on and no
word is dropped, and the search's choice of pole is made in the stage that counts the large
errors, a stage ahead of the amplitude, so that the word after the last count already takes the
chosen pole.

Bench time. The seven tail cases first took the logic bench from 322 to 436 CPU-s at tt (rtl
bench before and after on one machine), with 128 counted samples a pole code and 4,096 words in
the second adaptation. A pole code now counts 64 samples after its 64 of adaptation, the tail
cases take 2,048 words in each adaptation, the case with no tail and the one beyond full scale
start their amplitude nearer their end (8 and 48), and the stuck search starts after 512 words of
first adaptation. The bench now takes 385 CPU-s for 46 cases and 347,840 words.

h1 settling. The blocks bench with the tail trained (COEFFSHIFT_TAIL=1, one run a corner, model
on schematic and extracted block runs) gives h1 settling at 917, 8,289 and 25,447 words at tt,
ss_hot and ff_cold, so h1_settle misses the specification's 20,000 words at ff_cold, with the
final error at 1.05 LSB. h1 and the levels go on adapting through the pole search, in which the
amplitude starts again from its preset at every pole code, and at ff_cold h1 then dithers down to
the lower edge of its band until word 25,447. The search is therefore not yet fit for the blocks
and lane benches, which CI runs without it. Holding h1 and the levels through the search, or
counting its words apart, are the changes to try next; neither was made.
