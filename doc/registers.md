# nevquad logic: registers, modes and co-simulation pins

## 1. Register block

The register block sits on clk_lg. A write takes effect on the clock edge
where reg_we is high. A read returns, on reg_rdata, the register addressed on
the previous clock edge, so reg_rdata follows reg_addr by one cycle. Unused
addresses and unused bits read as zero and ignore writes. rst_n clears every
register to the reset values below; a reference loss (ref_ok low) leaves them
unchanged.

The map is given in the following table.

| address | name      | bits  | field          | access | reset          | meaning |
|---------|-----------|-------|----------------|--------|----------------|---------|
| 0x00    | control   | 0     | enable         | RW     | CONTROL_RESET[0] (1) | run the sequencer; low holds it in start and clears a stored reference loss |
|         |           | 1     | re_search      | RW     | CONTROL_RESET[1] (1) | after a loss of lock or of the reference, search again from start |
|         |           | 2     | start_in_track | RW     | CONTROL_RESET[2] (0) | skip the amplitude calibration and the search: load the preset codes and track |
|         |           | 3     | start_weak     | RW     | START_WEAK (0) | start in track with weak injection and locked-mode rules at once; 0 acquires strong first |
|         |           | 5:4   | weak_sel       | RO     | 1 (entry of AMP_RESET) | weak strength in force, driven to injpair's wsel[1:0]: the weak table's entry for the amp code (0x07); writes are ignored |
| 0x01    | preset    | 5:0   | preset_coarse  | RW     | PRESET_COARSE (32) | coarse code for start in track |
|         |           | 15:8  | preset_fine    | RW     | PRESET_FINE (64) | fine code for start in track, 0 to 128 (larger values act as 128) |
| 0x02    | status    | 2:0   | mode           | RO     | 0              | operating mode, table in section 2 |
|         |           | 3     | lock           | RO     | 0              | lock detector output |
|         |           | 4     | lol            | RO/W1C | 0              | sticky loss of lock or of the reference; write 1 to clear |
|         |           | 5     | cal_fail       | RO     | 0              | the target lies outside every band |
|         |           | 6     | inj_weak       | RO     | 0              | injection is weak |
|         |           | 7     | inj_en         | RO     | 0              | injection is on |
| 0x03    | codes     | 5:0   | coarse         | RO     | PRESET_COARSE  | coarse code driven to the bank |
|         |           | 15:8  | fine           | RO     | PRESET_FINE    | fine code (units on) driven to the bank |
| 0x04    | count     | 12:0  | last_count     | RO     | 0              | oscillator cycles in the last count window |
| 0x05    | band      | 3:0   | width          | RO     | 0              | codes read dead by the last centring, lowest to highest (section 2); 0 until a centring ends at the middle |
|         |           | 4     | centred        | RO     | 0              | the code is held at the middle of the dead band; cleared by a tracking step, a loss or a restart |
|         |           | 15:8  | handover_code  | RO     | 64             | fine code at the hand-over from strong to weak injection |
| 0x06    | amplitude | 2:0   | amp            | RO     | AMP_RESET (4)  | tail DAC code driven to osc_core and injpair |
|         |           | 6:4   | preset_amp     | RW     | PRESET_AMP (4) | tail DAC code for start in track |
| 0x07    | weak      | 15:0  | weak_table     | RW     | WEAK_TABLE_RESET (0x05AF) | weak_sel for amp code k at bits 2k + 1 to 2k |

The reset values are parameters of nevquad_logic, so that a co-simulation can
start in track without driving the register bus:

| parameter      | width | default | meaning |
|----------------|-------|---------|---------|
| CONTROL_RESET  | 3     | 3'b011  | start_in_track, re_search, enable |
| PRESET_COARSE  | 6     | 32      | preset coarse code; also the bank's code after rst_n |
| PRESET_FINE    | 8     | 64      | preset fine code; also the bank's code after rst_n |
| PRESET_AMP     | 3     | 4       | tail DAC code loaded with start in track |
| START_CYCLES   | 5     | 19      | start lasts START_CYCLES + 1 cycles (200 ns) for the bias to settle |
| START_WEAK     | 1     | 0       | start in track: 1 weak and locked-mode rules, 0 acquire strong |
| WEAK_TABLE_RESET | 16  | 0x05AF  | reset value of the weak table (0x07): amp codes 0 and 1 to weak_sel 3, codes 2 and 3 to 2, codes 4 and 5 to 1, codes 6 and 7 to 0; the weak f_L it gives at each corner's calibrated code is in section 2 (inside 2.7 to 3.3 MHz at tt, slow and fast) |
| AMP_RESET      | 3     | 4       | tail DAC code after rst_n, before calibration |
| AMP_WAIT       | 3     | 3       | logic cycles from a trial DAC code to the comparator read that decides it |

The transistor run of the closed-loop bench sets START_CYCLES to 1 because
its deck starts from a settled operating point.

## 2. Modes

The mode field reads as in the following table.

| mode | name          | injection | counter | action |
|------|---------------|-----------|---------|--------|
| 0    | start         | off       | off     | START_CYCLES + 1 cycles for the bias; then the amplitude calibration: from the top bit, set a trial bit of amp, read amp_hi AMP_WAIT cycles later, keep the bit when amp_hi is 0; result the largest code below the threshold |
| 1    | coarse search | off       | on      | fine at 64; bits 5 to 3 a binary search from 32 over Wc = 16 (result k, a multiple of 8); then a 4-bit binary search over Wc = 64 of the 16 codes from k - 4 (held within 0 to 63), which takes up a short window's error of a few codes; a bit is kept when the count exceeds 16 Wc |
| 2    | band pick     | off       | on      | count codes p and p + 1 (62 and 63 when p is 63) over Wf = 128 at fine 64, keep the one whose count is nearer 2048 |
| 3    | fine search   | off       | on      | fine bit 6 from the kept band's pick count (the same code, fine 64), bits 5 and 4 over Wf = 128, a bit kept when the count is at least 2048; then one count over 2 Wf = 256 at bit 3's trial code, whose error from 4096 sets the code (below); a code outside [22, 106] steps coarse toward that end and runs a re-centre (below); at the last band a code within [16, 112] is kept, one outside it is cal fail |
| 4    | acquire       | strong    | off     | two fine codes a step, a step per 4 cycles, on the majority of the period's four decisions; the first three periods after turn-on are not read; a reversal (no decision of the period for the old direction, three of four for the new) hands over to weak injection one code back; a period read dead throughout hands over where it stands; a mixed period holds; then weak tracking (locked-mode rules) until lock |
| 5    | locked        | weak      | off     | lock high: locked-mode rules (below) |
| 6    | lost          | strong    | off     | loss of lock: re-search from start if re_search is set, otherwise acquire again from the present code |
| 7    | cal fail      | off       | off     | flagged and stopped until enable is cleared |

The 2 Wf count. The search's last window counts over 256 reference cycles
at the trial code t, so that one count is 3.125 MHz. Its error from 4096,
d (held to +-15), moves the code by the codes that d counts span:
code = t + floor((k d + 1) / 2) - 1, held within 0 to 128, where k is 8, 9
or 10 half codes a count for t below 48, below 80, and from 80 up (the fine
step falls from about 0.81 MHz at code 0 to 0.60 MHz at 128 across 12.48 to
13.12 GHz at every corner). The count reads the frequency at t to within one
count either way, whatever the earlier bits decided, so with a counter
error of one count the code ends within about 6.3 MHz of the target plus
the rounding. The last term, -1, is a trim for the tank's rise of 0.6 to 0.7
fine steps at tt and slow while div8buf's gate is open (osc bench design
runs of its pass and park pairs, load shift): injection turns on with the
gate shut. A code outside [22, 106]
moves to the next band, because the held code settles up to about 4 codes
from the search's end (the count's error, the dead band and the centring's
probe) and must stay 16 codes from either end of the bank for tracking.

Re-centre. The band pick's two errors from 2048, e(p) and e(p + 1), and the
fine search's end code c in the chosen band b predict the fine code where the
next band b' meets the target:
predicted = 64 + |c - 64| |e(b')| / |e(b)|, on the side of 64 that the sign
of e(b') gives; a band beyond the pair takes the pair's step once more. A
7-cycle division gives it; fine bit 4 over Wf = 128 (base = predicted - 16,
held within 0 to 96) and the 2 Wf count at bit 3's trial code set the code.
The search ends there: there is never a second full search.

Weak table. weak_sel, the weak injection's strength setting, is the weak
table's entry (0x07) for the amp code in force, registered, so it follows
the amplitude calibration one cycle later. The calibrated code tells the
corner of each die apart, and the table sets the weak slices by it for
f_L,w of 2.7 to 3.3 MHz. The default (reset 0x05AF) takes amp codes 0 and
1 to weak_sel 3, 2 and 3 to 2, 4 and 5 to 1, 6 and 7 to 0. At the code
each corner calibrates to it holds f_L,w inside 2.7 to 3.3 MHz at tt, slow
and fast, from adler.py's span runs in the make plant run of f90c7be
(schematic), as the following table gives.

| corner | amp code | weak_sel | f_L,w |
|---|---|---|---|
| tt | 1 | 3 | 2.897 MHz |
| slow | 6 | 0 | 2.819 MHz |
| fast | 0 | 3 | 2.878 MHz |

Codes 2 to 5 and 7 were not run on these cells; their entries follow each
weak_sel's trend over the earlier cells' span runs (doc/inj_bench.md).

Weak tracking (locked-mode rules). A tally adds 1 for each early decision
and takes 1 for each late one; dead cycles leave it. When it reaches 8 (16
once the null has been seen: 4 dead cycles in a row, or a step that reverses
the one before) the fine code steps one code its way and the tally clears.
A slipping phase, whose decisions turn between early and late, still walks
toward the null this way, since its decisions dwell longer on the side the
oscillator runs to. The tracker stops at the first code whose decisions read
dead, at the edge of the dead band it came from.

Centring (locked mode). Once lock is high and the code has read 24 dead
cycles in a row, the logic finds the dead band's two edges and holds the
code at their middle, the injection null, where the static phase offset and
with it the reference spur are least. It steps one code out past the last
code read dead, first toward the side the tracker came from. A code that
reads 24 dead cycles in a row is inside, and the next code out is tried. A
code that reads 8 cycles, net, of the sign that points back into the band
is past the edge: the code steps back at once, and the dead cycles from the
step to the first signed decision (the phase's transit to the edge) are kept
for that side. With both edges found the code walks, a code per 8 cycles, to
the middle of the lowest and highest codes read dead; when those are an
even number of codes, the middle leans away from the side whose probe read
its sign sooner, since that probe stood farther past its edge. The code is
held once the middle has read 24 dead cycles, and register 0x05 then reads
centred and the number of codes read dead. The code moves one code at a time
and never stands more than one code past a code read dead. A probe that
reads the other sign (the band moved) ends the centring and the tracker
takes the code from there; a code left inside that reads one sign for 32
cycles, net, ends it with a step toward the band. A span of 15 codes read
dead ends the probing of that side. A dead band narrower than one code never
reads 24 dead cycles in a row, so the alternation between two codes is left
as it is. The centring runs again after any tracking step and after every
relock.

Lock detection runs in weak tracking. A settled cycle is a dead one, or any
cycle of an alternation: the third step in a row that reverses the one
before, so that the code turns between two adjacent codes (a dead band
narrower than one code, the dead cycles of the phase's transit between the
steps allowed). The first two reversals count as moving steps; 48 cycles
with no step end a run of reversals. Lock rises after 24 settled cycles with
no moving step and no slip between, the null seen within the last 24 cycles.
Lock falls when two moving steps go in opposite directions with no 24
settled cycles between them (a hunt across codes), and on a slip. A turn is
a change of the decisions from early to late or back across fewer than 8
dead cycles; a slip is a second turn with no reversing step since the first
(the phase ran round the cycle while the code held or walked one way). A
slip hands the tracker back to strong acquire. A loss is a slip while lock
is high, 64 cycles without the null once it has been seen, or the fine code
at 0 or 128; refmon's ref_ok low is a loss at once (section 4).

Lock and centring. Lock does not wait for the centring: the centring starts
when lock rises and moves the code after it, as the tracker does after lock.
Its steps are no moving steps for the lock detector, so they neither reset
the settled count nor make a hunt, and each one clears the turn seen, since
a step back from a code reading one sign turns the decisions itself. Lock
stays high through a centring; a slip or a loss during one ends it, and it
runs again after the relock. Status reads lock from the lock edge and 0x05
reads centred from the centring's end, 1.0 to 1.9 us later for the two to
three codes that a 4 ps band spans at the planned weak strength, and about
0.25 us later for each further code read dead (section 3).

## 3. Mode lengths

Logic cycles of clk_lg (10 ns), from the RTL (tests/logic/function_tb.sv and
the smoke run of tests/logic/run_cosim_smoke.sh read them back).

| part                       | cycles                  | time    | note |
|----------------------------|-------------------------|---------|------|
| reset release              | 2                       | 20 ns   | after rst_n or ref_ok rises |
| start                      | 20                      | 200 ns  | START_CYCLES + 1 |
| amplitude calibration      | 12                      | 120 ns  | 3 trials of AMP_WAIT + 1 |
| a count at W = 16, 64, 128, 256 | 5, 11, 19, 35      |         | clear 1, window W/8, close 1, decide 1 |
| coarse search              | 3 x 5 + 4 x 11 = 59     | 590 ns  | |
| band pick                  | 2 x 19 = 38             | 380 ns  | |
| fine search                | 2 x 19 + 35 = 73        | 730 ns  | bit 6 from the pick, bits 5 and 4, the 2 Wf count |
| re-centre, when needed     | 7 + 19 + 35 = 61        | 610 ns  | prediction, bit 4, the 2 Wf count |
| power-up to acquire        | 2 + 20 + 12 + 170 = 204 | 2.04 us | no re-centre |
| acquire                    | 12 unread, then 4 a step of 2 codes | | strong |
| weak settling to lock      | 8 net agreeing cycles a code, then 24 settled | | lock detection running |
| centring, after lock       | 24 dead a code inside, 8 signed and the transit a code past each edge, 8 a code walked, 24 at the middle | 1.0 to 1.9 us | 2 to 3 codes dead; lock high throughout |

The function test's nominal plant (null 1.5 codes from the search's end)
locks 2772 ns after rst_n; the re-centre case locks at 3227 ns; a slip of 12
cycles at turn-on, at 2817 ns (tests/logic/run_function.sh on the RTL of
commit 14ff42c). Against the plant model at each corner's parameters the
logic bench's sweep over 12.48 to 13.12 GHz reads a worst lock time of
3.255 us over 1161 sweep runs (3.115 tt, 3.255 slow, 3.164 fast; run
build/wip/logic/bench4), and at the end of a 2 us hold past lock the held
code lies within 0.51 fine codes of the null (0.49 tt, 0.51 slow, 0.49
fast). At 1 MHz steps the slow worst is also 3.255 us (doc/logic_bench.md).

## 4. Conventions

A set coarse bit and a higher fine code both add tank capacitance, so the
frequency falls as either code rises. A higher amp code gives more tail
current. Fine code k turns on units 0 to k - 1, and the code runs from 0 to
128. The codes leave the logic from flip-flops. A low ref_ok resets the
sequencer, search and tracking at once (clk_lg stops with the reference) but
not the codes or amp, so the oscillator keeps its last frequency until a new
search or acquire sets them; only rst_n returns them to their reset values.

The count is the number of oscillator cycles in the window, div8's states as
the three low bits and the TSPC counter as the high bits. The targets are
16 W: 256, 1024, 2048 and 4096. The window is launched on clk_lg and lasts exactly
W/8 logic cycles. div_en is high from the count's clear cycle to its
read-out, and through back-to-back counts; it is low in start, in the
re-centre's prediction cycles and whenever injection is on.

The decisions are defined as follows. early = 1 means the decision taken at
the pulse's leading edge finds the oscillator early (running fast), and the
fine code steps up. late = 1 means the decision taken at the trailing edge
finds the oscillator late (running slow), and the fine code steps down. When
early equals late the two decisions disagree, which is the dead band.

ampdet's comparator evaluates on the rising edge of clk_lg and holds amp_hi
until the next; the logic reads amp_hi directly. A trial code set on edge 0
is decided on edge AMP_WAIT + 1 from the comparator's evaluation on edge
AMP_WAIT.

## 5. Co-simulation pins

ngspice's Icarus bridge (d_cosim, simulation="ivlng") holds one 32-bit word a
port, so nevquad_logic_cosim has one 19-bit input vector and five output
vectors of at most 32 bits. The bridge lists each port most significant bit
first, in declaration order. The d_cosim instance therefore takes its nodes in
the order of the following table, position 0 being the first node of each
bracket. The wrapper passes every parameter of section 1 through.

| bracket | positions  | signals |
|---------|------------|---------|
| input   | 0          | clk |
|         | 1          | rst_n |
|         | 2          | ref_ok |
|         | 3          | early |
|         | 4          | late |
|         | 5          | amp_hi |
|         | 6 to 18    | count[12] to count[0] |
| output  | 0 to 5     | coarse[5] to coarse[0] |
|         | 6          | inj_en |
|         | 7          | inj_weak |
|         | 8          | cnt_gate |
|         | 9          | cnt_clr |
|         | 10         | div_en |
|         | 11         | lock |
|         | 12         | lol |
|         | 13         | cal_fail |
|         | 14 to 16   | amp[2] to amp[0] |
|         | 17 to 18   | weak_sel[1] to weak_sel[0] |
|         | 19 to 50   | fine[127] to fine[96] (fine_word3) |
|         | 51 to 82   | fine[95] to fine[64] (fine_word2) |
|         | 83 to 114  | fine[63] to fine[32] (fine_word1) |
|         | 115 to 146 | fine[31] to fine[0] (fine_word0) |

The register bus is tied off in the wrapper. ngspice converts the sim_args
string to lower case, so the compiled file name must be lower case, and a file
that cannot be opened only raises a warning about mismatched port counts;
tests/logic/run_cosim_smoke.sh fails on that warning.
