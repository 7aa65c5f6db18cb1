# Crossings of the specified ranges

Written by crossings/table.py from the runs of `make crossings` (extraction of the drawn
line array, the other cells from their schematics; stage and calibrate benches, one run
each). A blank cell is a figure that the run did not print.
The code at 25 ps is read off the stage LSB at codes 0, 6, 8 and 15, linear between them;
the trim code is the one that the FSM found in the calibrate run.

| where | trim | settle_us | code at 25 ps | lsb_code0_ps | lsb_code6_ps | lsb_code15_ps | step_min_ps | step_max_ps | tau1_ps | tau2_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| ff temp=-20.0 vdd=1.7 | 7 | 2.757 | 7.5 | 3.0113 | 23.059 | 34.874 | 0.889 | 4.8693 | 229.12 | 202.51 |
| ff temp=-20.0 vdd=1.9 | 4 | 2.764 | 4.9 | 5.3873 | 29.37 | 41.481 | 0.86632 | 6.079 | 204.73 | 171.52 |
| ff temp=85.0 vdd=1.7 | 11 | 2.759 | 12.2 | 1.4453 | 17.743 | 28.27 | 0.83683 | 3.6855 | 224.03 | 203.14 |
| ff temp=85.0 vdd=1.9 | 6 | 2.767 | 8.0 | 3.6182 | 22.62 | 33.177 | 0.785 | 4.6952 | 201.29 | 175.39 |
| ff_passives_high | 6 | 2.767 | 8.0 | 3.6182 | 22.62 | 33.177 | 0.785 | 4.6952 | 201.29 | 175.39 |
| ss temp=-20.0 vdd=1.7 | 8 | 2.76 | 7.7 | 0.851 | 22.262 | 36.968 | 1.1853 | 4.8502 | 310.43 | 283.63 |
| ss temp=-20.0 vdd=1.9 | 7 | 2.765 | 6.5 | 2.578 | 24.283 | 37.53 | 0.9735 | 5.111 | 259.22 | 230.92 |
| ss temp=85.0 vdd=1.7 | 12 | 2.748 | 11.5 | -0.2445 | 17.279 | 29.884 | 0.9825 | 3.6528 | 300.7 | 279.69 |
| ss temp=85.0 vdd=1.9 | 12 | 2.762 | 11.9 | 0.67217 | 17.541 | 28.866 | 0.90683 | 3.702 | 255.38 | 234.47 |
| ss_passives_low | 8 | 2.76 | 7.7 | 0.851 | 22.262 | 36.968 | 1.1853 | 4.8502 | 310.43 | 283.63 |
| tt temp=-20.0 vdd=1.7 | 8 | 2.758 | 7.9 | 1.8518 | 22.274 | 35.102 | 0.9585 | 4.7538 | 262.65 | 236.49 |
| tt temp=-20.0 vdd=1.9 | 5 | 2.765 | 5.6 | 4.0865 | 26.325 | 38.758 | 0.92733 | 5.6137 | 226.13 | 195.95 |
| tt temp=85.0 vdd=1.7 | 12 | 2.754 | 12.3 | 0.51183 | 17.07 | 28.453 | 0.92583 | 3.7123 | 256.33 | 235.95 |
| tt temp=85.0 vdd=1.9 | 9 | 2.768 | 11.0 | 1.9745 | 19.12 | 29.762 | 0.82767 | 3.9242 | 222.64 | 200.28 |
