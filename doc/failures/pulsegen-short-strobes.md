# pulsegen: strobes cut from the pulse did not reach full swing

A first locked-mode version took both strobes from the NOR's output through
two buffers (lead in phase, trail crossed), so that the spacing would equal
the pulse by construction. Each strobe was then a 40 ps pulse that never
settled: in the design run at slow (build/wip/inj/pg, schematic) the leading
strobe reached +0.14 V and the trail strobe -0.09 V in strong mode, and the
trail strobe only +0.001 V in weak mode, so elflop's late flop would get no
clock edge. The switched trims looked as if they narrowed the spacing only
because they shrank those unsettled swings.

Fix: strobe gates that copy the NOR's opening and closing inputs each on its
own (see pulsegen-strobe-spacing.md): each strobe now holds its level for
half a reference period. The bench fails when a strobe does not cross zero
by 0.15 V in either mode.
