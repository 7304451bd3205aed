# Tank operating point fails at fast at one coarse code

**Seen in.** The model bench at fast (run build/wip/model/fast, first
attempt): the free-running tank deck at coarse 47, fine 64, amp 0 stopped at
its operating point ("timestep too small; initial timepoint", osc_core's
xq1), while coarse 48 and 49 ran. The same deck's .op alone failed gmin and
source stepping with the default options; with gmin = 1e-10 S it converged.

**Cause.** Not found: the operating point of the cross-coupled pair with
self-heating at fast converges at some bank codes and not at others with the
default gmin of 1e-12 S.

**Fix.** The model bench's decks set gmin = 1e-10 S, far below every
conductance on the tank. The osc bench and the loop's decks do not; the same
code at fast may stop them.
