# Weak f_L over its band at fast at the weakest setting

adler.py's span runs (schematic, the characterisation's codes, locked part
of injpair's current at f0) read f_L,w at the code each corner calibrates
to: fast (code 0) 3.924 / 3.450 MHz at weak_sel 2 / 3, tt (code 1)
3.778 / 3.247 / 2.852 MHz at 1 / 2 / 3, slow (code 5) 3.487 / 2.860 MHz at
0 / 1 (build/wip/adler2, build/wip/weaktable). The weak table now takes
weak_sel 3, 3 and 1 there (0x05AF): tt and slow lie in 2.7 to 3.3 MHz,
fast 0.15 MHz over it with no weaker setting left.

Cause: f_L,w follows the weak tail's fraction of the strong tail (2/D, D
of 10, 12, 14, 16 units: 1/5 to 1/8) closely (tt's three settings within
0.7 % of it), and f_L,w times D/2 is 27.6 MHz at fast, 22.7 at tt and
17.3 at slow: 3.0 MHz needs 1/9.2, 1/7.6 and 1/5.8 of the strong tail.
The ladder's weakest step, 1/8, sits over fast's band (1/8.4 to 1/10.2).

Fix: the weak diode group from 8 to 10 units (injpair), so that weak_sel
0 to 3 gives 1/6, 1/7, 1/8, 1/9: slow 2.860 MHz at 1/6 and tt 2.852 at
1/8 as run now, fast about 3.07 at 1/9 by the same scaling. A cell
change, not made in this revision; the corners' weak runs then need
making again.
