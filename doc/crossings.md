# Crossings of the specified ranges

Written by crossings/table.py from the runs of `make crossings` (extraction of the drawn
line array, the other cells from their schematics; stage and calibrate benches, one run
each). A blank cell is a figure that the run did not print.
The code at 25 ps is read off the stage LSB at codes 0, 6, 8 and 15, linear between them;
the trim code is the one that the FSM found in the calibrate run.

| where | trim | settle_us | code at 25 ps | lsb_code0_ps | lsb_code6_ps | lsb_code15_ps | step_min_ps | step_max_ps | tau1_ps | tau2_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| ff temp=-20.0 vdd=1.7 | 3 | 2.722 | 3.7 | 5.2163 | 37.728 | 52.282 | 0.85528 | 7.8987 | 186.37 | 143.77 |
| ff temp=-20.0 vdd=1.9 | 2 | 2.709 | 3.0 | 7.8476 | 42.471 | 58.055 | 0.95158 | 7.5988 | 168.87 | 120.93 |
| ff temp=85.0 vdd=1.7 | 8 | 2.663 | 9.1 | 2.1282 | 21.45 | 31.68 | 0.76912 | 4.4922 | 168.66 | 143.99 |
| ff temp=85.0 vdd=1.9 | 4 | 2.669 | 5.4 | 4.3305 | 27.255 | 37.407 | 0.64553 | 5.3331 | 152.88 | 121.9 |
| ff_passives_high | 4 | 2.669 | 5.4 | 4.3328 | 27.461 | 37.351 | 0.54487 | 5.3409 | 152.84 | 121.9 |
| ss temp=-20.0 vdd=1.7 | 3 | 2.722 | 4.7 | 2.4542 | 31.248 | 47.485 | 1.0795 | 6.381 | 235.18 | 198.9 |
| ss temp=-20.0 vdd=1.9 | 3 | 2.728 | 3.9 | 5.3397 | 35.82 | 51.379 | 1.1011 | 6.8542 | 200.08 | 159.24 |
| ss temp=85.0 vdd=1.7 | 12 | 2.598 | 10.6 | -0.12233 | 18.763 | 30.932 | 0.94667 | 4.1598 | 221.76 | 199.58 |
| ss temp=85.0 vdd=1.9 | 12 | 2.651 | 9.9 | 1.6147 | 20.512 | 30.907 | 0.74672 | 4.2478 | 186.3 | 162.65 |
| ss_passives_low | 3 | 2.722 | 4.7 | 2.5913 | 31.221 | 47.548 | 1.2613 | 6.2282 | 235.33 | 198.88 |
| tt temp=-20.0 vdd=1.7 | 3 | 2.722 | 4.1 | 4.0732 | 34.356 | 49.531 | 1.0964 | 6.8287 | 207.51 | 168.58 |
| tt temp=-20.0 vdd=1.9 | 3 | 2.728 | 3.3 | 6.4008 | 39.944 | 54.836 | 0.65143 | 7.5997 | 183.12 | 137.77 |
| tt temp=85.0 vdd=1.7 | 10 | 2.65 | 10.7 | 0.93517 | 19.349 | 30.21 | 0.66975 | 4.0808 | 191.47 | 168.9 |
| tt temp=85.0 vdd=1.9 | 7 | 2.728 | 7.9 | 3.0545 | 22.928 | 32.752 | 0.6843 | 4.52 | 165.83 | 139.84 |
