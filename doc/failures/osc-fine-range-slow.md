# osc bench: the fine range met two coarse steps at slow by 0.02 %

The osc bench's fine_range row (fine range of the band that holds 12.8 GHz
in coarse steps next to it, at least 2) read 2.001 at slow in the whole
sign-off run of commit 2d08a0a and 2.0004 after pulsegen and injpair were
revised (run build/wip/design/osc_slow, schematic): band 20, 88.7 MHz of fine
range against a 44.35 MHz step to its neighbour. Any load change moved it
by about as much as its margin.

Cause: the coarse unit (two 2.1 um MIM) and the fine bank were sized at tt
(2.54 steps); at slow the coarse step near 12.8 GHz is 17 % larger against
the fine range.

Fix: the coarse unit's MIM is 2.07 um (cells/coarse_unit.sch), 2.8 % less
area. Osc bench with every tank load (schematic, runs
build/wip/design/osc_slow3 and osc_fast3): fine range 2.163 steps at slow
(band 22, 88.5 MHz against 40.9 MHz), least overlap 89.9 %, fmax 13.78 GHz;
at fast the lowest frequency rises from 12.303 to 12.402 GHz, 78 MHz under
the 12.48 GHz limit, which is now the row with the least margin at fast.
