# Loop bench: cells changed between its decks

The first tt run of the new loop bench (build/wip/loop/tr_tt, started
16:32) wrote the leaf netlists into its folder once but included the
hand-written levels (tank.spice, div8.spice, nevquad_core.spice) from
cells/ each time a deck started. The tank and div8 gained ports while the
tank fits ran, so the next fit read a tank_core with more ports than its
leaves ("Too few parameters for subcircuit type tank_core") and the bench
stopped.

Fix: the bench copies the levels into its folder when it starts, as it
does the leaves, so every deck of one run reads the same cells.
