# Landing over the mismatch samples

Written by crossings/landing_samples.py from the runs of `make landing`: the landing
bench at tt over the 20 fixed-seed mismatch samples of the inl row (extraction of the
drawn line array, the other cells from their schematics, one run each). Each held
code runs three 150 ps calibration frames from its operating point, and the last
frame is judged: six or more ones at the landing code, five or fewer at the code
above it.

| sample | landing code | ones at the landing code, frames 1 to 3 | ones at the code above | faults |
|---|---|---|---|---|
| 1 | 4 | 6 6 6 | 5 5 5 | 0 |
| 2 | 4 | 6 6 6 | 5 5 5 | 0 |
| 3 | 3 | 6 6 6 | 5 5 5 | 0 |
| 4 | 3 | 6 6 6 | 5 5 5 | 0 |
| 5 | 4 | 6 6 6 | 5 5 5 | 0 |
| 6 | 4 | 6 6 6 | 5 5 5 | 0 |
| 7 | 4 | 6 6 6 | 5 5 5 | 0 |
| 8 | 4 | 6 6 6 | 5 5 5 | 0 |
| 9 | 3 | 6 6 6 | 5 5 5 | 0 |
| 10 | 5 | 6 6 6 | 5 5 5 | 0 |
| 11 | 4 | 6 6 6 | 5 5 5 | 0 |
| 12 | 5 | 6 6 6 | 5 5 5 | 0 |
| 13 | 5 | 6 6 6 | 5 5 5 | 0 |
| 14 | 4 | 6 6 6 | 5 5 5 | 0 |
| 15 | 5 | 6 6 6 | 5 5 5 | 0 |
| 16 | 6 | 6 6 6 | 5 5 5 | 0 |
| 17 | 3 | 7 7 7 | 5 6 6 | 1 |
| 18 | 5 | 6 6 6 | 5 5 5 | 0 |
| 19 | 3 | 6 6 6 | 5 5 5 | 0 |
| 20 | 5 | 6 6 6 | 5 5 5 | 0 |

20 samples were run, 0 failed to give figures, and 1 landed off the settled frames (sample 17).

Summary printed by signoff sim:

    landing tt: trim=4, ones_at_landing=6, ones_above=5, faults=0, cpu_s=334.63
    landing tt mismatch: trim=3..6(sigma 0.875), ones_at_landing=6..7(sigma 0.224), ones_above=5..6(sigma 0.224), faults=0..1(sigma 0.224), cpu_s=328.42..386.81(sigma 15.7)
