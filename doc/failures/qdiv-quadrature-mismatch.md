# qdiv: quadrature error over 1.5 degrees under mismatch

The first qdiv bench run with the kit's mismatch (signoff sim, tt, samples
1 to 9, schematic, cells of commit 5971dce; build/wip/output/qdiv_samples)
read a worst quarter of 1.527 degrees on sample 2 at qdiv's outputs
(I rise to Q rise 88.47 degrees, Q fall to I rise 90.90), and 0.27 to 1.01
on the others, against 1.5. The figure takes the four quarters between
the differential crossings, so an I or Q duty error counts beside the
quadrature itself: on sample 2 about 0.84 degree of quadrature and 0.4
degree from the duty of I.

Cause: the latches' offsets. The load resistors were rppd 2 x 0.55 um,
small for the kit's rppd mismatch (1.5 % in sheet resistance and 0.01 um
in w and in l, which weigh more on a short, small resistor); and each HBT
was one npn13G2 instance, whose area mismatch the kit draws once an
instance (10 % sigma) whatever its Nx.

Fix: loads of 4 x 1.365 um (the same 106 ohm, five times the area; sample
2 1.315 degrees, sample 1 0.773 against 1.004), then each latch HBT as two
Nx=1 instances in parallel (samples 1 to 6 at 0.29 to 0.95 degrees against
0.17 to 1.31 with the loads alone; build/wip/output/qvar, the bench's 12.8
GHz deck on the same sample headers; with more instances the draws of the
later devices move, so a sample is not the same die in both).

Still missed on one sample: the 20-sample run of the mended cell (signoff
sim, tt, commit 1eeff44; build/wip/output/qdiv_samples2) reads 0.168 to
0.965 degrees on 19 samples and 1.589 on sample 17, whose quarters (89.10,
91.26, 88.41, 91.23) hold 1.25 degrees of quadrature proper: the master
and slave latches switch at unequal delays. Which devices set that delay
difference is not yet traced (signoff/pending, quad_error).
