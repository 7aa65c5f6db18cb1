# Crossings of the specified ranges

Written by crossings/table.py from the runs of `make crossings` (extraction of the drawn
line array, the other cells from their schematics; stage and calibrate benches, one run
each). A blank cell is a figure that the run did not print.
The code at 25 ps is read off the stage LSB at codes 0, 6, 8 and 15, linear between them;
the trim code is the one that the FSM found in the calibrate run.

| where | trim | settle_us | code at 25 ps | lsb_code0_ps | lsb_code6_ps | lsb_code15_ps | step_min_ps | step_max_ps | tau1_ps | tau2_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| ff temp=-20.0 vdd=1.7 | 3 | 2.722 | 3.6 | 5.4712 | 37.995 | 52.089 | 0.82885 | 7.7188 | 186.6 | 143.79 |
| ff temp=-20.0 vdd=1.9 | 2 | 2.709 | 5.4 | -125.53 | 43.254 | 58.009 | -456.83 | 447.99 | 169.01 | 120.93 |
| ff temp=85.0 vdd=1.7 | 8 | 2.659 | 9.0 | 2.1871 | 21.539 | 31.871 | 0.7826 | 4.5624 | 168.73 | 143.98 |
| ff temp=85.0 vdd=1.9 | 6 | 2.689 | 5.5 | 4.3233 | 26.965 | 37.39 | 0.65537 | 5.2511 | 152.73 | 121.9 |
| ff_passives_high | 6 | 2.689 | 5.5 | 4.3233 | 26.965 | 37.39 | 0.65537 | 5.2511 | 152.73 | 121.9 |
| ss temp=-20.0 vdd=1.7 | 4 | 2.689 | 4.7 | 2.4488 | 31.017 | 47.064 | 0.9955 | 6.4712 | 235.16 | 198.91 |
| ss temp=-20.0 vdd=1.9 | 3 | 2.726 | 3.8 | 5.1868 | 36.175 | 51.424 | 1.0872 | 6.7837 | 199.94 | 159.26 |
| ss temp=85.0 vdd=1.7 | 12 | 2.601 | 10.7 | -0.079667 | 18.512 | 30.905 | 1.0487 | 3.9462 | 221.65 | 199.6 |
| ss temp=85.0 vdd=1.9 | 12 | 2.654 | 10.0 | 1.6295 | 20.441 | 30.751 | 0.80633 | 4.1927 | 186.19 | 162.65 |
| ss_passives_low | 4 | 2.689 | 4.7 | 2.4488 | 31.017 | 47.064 | 0.9955 | 6.4712 | 235.16 | 198.91 |
| tt temp=-20.0 vdd=1.7 | 3 | 2.721 | 4.2 | 4.1678 | 33.853 | 49.398 | 1.1355 | 6.714 | 207.34 | 168.61 |
| tt temp=-20.0 vdd=1.9 | 3 | 2.728 | 3.3 | 6.4972 | 40.257 | 55.198 | 0.80335 | 7.3623 | 182.96 | 137.77 |
| tt temp=85.0 vdd=1.7 | 12 | 2.637 | 10.5 | 1.0215 | 19.393 | 30.492 | 0.72792 | 4.083 | 191.55 | 168.88 |
| tt temp=85.0 vdd=1.9 | 7 | 2.729 | 7.7 | 3.1225 | 23.2 | 32.96 | 0.642 | 4.3466 | 165.81 | 139.84 |
