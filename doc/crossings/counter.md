# Counter at the crossings

Part of the corner and crossing record; the bench is benches/counter (the
chained div8buf, div8 and tspc_cnt behind refdiv8 and winsync, schematic).

## Not run

Neither crossing was run for the counter:

| crossing | models | supplies, temperature | state |
|---|---|---|---|
| slow and cold | ss, res/cap/hbt wcs | 1.425 V, vdig 1.14 V, -40 C | not run |
| fast and hot at low supply | ff, res/cap/hbt bcs | 1.425 V, vdig 1.14 V, 105 C | not run |

Reason: one deck of the chained bench took 16 to 36 minutes of wall time
on the shared machine in this session (a single 16-cycle window at tt; two
windows at 14.0 GHz at slow with 20 time steps a cycle), and the runs at
tt, slow and fast used the time there was. The bench takes the crossings
as they are: `signoff sim` with a configuration whose corner sets the
models, vdd, vdig and temperature, case `top` (14.0 GHz, two windows) the
one to run first. What the crossings should watch: the gate stretch of
two kit buffer delays against div8buf's start latency (slow and cold:
slow logic, fast HBTs), and the terminal extremes of the LV devices (fast
and hot at low supply).
