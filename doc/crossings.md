# Crossings of the specified ranges

Written by crossings/table.py from the runs of `make crossings` (schematic, stage and
calibrate benches, one run each). A blank cell is a figure that the run did not print.
The code at 25 ps is read off the stage LSB at codes 0, 6, 8 and 15, linear between them;
the trim code is the one that the FSM found in the calibrate run.

| where | trim | settle_us | code at 25 ps | lsb_code0_ps | lsb_code6_ps | lsb_code15_ps | step_min_ps | step_max_ps | tau1_ps | tau2_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| ff temp=-20.0 vdd=1.7 | 3 | 2.141 | 4.3 | 7.668 | 31.826 | 43.847 | 0.8461 | 6.1058 | 180.4 | 144.68 |
| ff temp=-20.0 vdd=1.9 | 2 | 2.409 | 3.4 | 8.9421 | 37.056 | 50.812 | 0.91097 | 6.9349 | 166.75 | 125.04 |
| ff temp=85.0 vdd=1.7 | 5 | 2.141 | 7.3 | 5.9588 | 23.638 | 33.115 | 0.71242 | 4.3955 | 171.7 | 145.13 |
| ff temp=85.0 vdd=1.9 | 3 | 2.141 | 4.5 | 7.8411 | 30.716 | 41.287 | 0.71223 | 5.6938 | 160.72 | 126.46 |
| ff_passives_high | 3 | 2.141 | 4.5 | 7.8411 | 30.716 | 41.287 | 0.71223 | 5.6938 | 160.72 | 126.46 |
| ss temp=-20.0 vdd=1.7 | 5 | 2.141 | 6.2 | 5.5883 | 24.708 | 36.235 | 0.8815 | 4.6405 | 221.38 | 193.2 |
| ss temp=-20.0 vdd=1.9 | 4 | 2.425 | 5.3 | 6.5297 | 27.584 | 38.583 | 0.81083 | 5.2542 | 189.59 | 158.56 |
| ss temp=85.0 vdd=1.7 | 10 | 2.449 | 12.6 | 3.863 | 18.041 | 27.46 | 0.7475 | 3.0808 | 213.21 | 192.39 |
| ss temp=85.0 vdd=1.9 | 10 | 2.449 | 12.2 | 4.4873 | 19.085 | 27.704 | 0.65647 | 3.4333 | 183.23 | 161.54 |
| ss_passives_low | 5 | 2.141 | 6.2 | 5.5883 | 24.708 | 36.235 | 0.8815 | 4.6405 | 221.38 | 193.2 |
| tt temp=-20.0 vdd=1.7 | 4 | 2.405 | 5.2 | 6.5773 | 27.764 | 39.308 | 0.85063 | 5.3713 | 196.44 | 165.1 |
| tt temp=-20.0 vdd=1.9 | 3 | 2.141 | 4.3 | 7.629 | 32.004 | 43.939 | 0.81215 | 6.0417 | 174.34 | 138.41 |
| tt temp=85.0 vdd=1.7 | 8 | 2.449 | 11.0 | 4.7278 | 19.895 | 29.168 | 0.72463 | 3.5453 | 188.22 | 165.52 |
| tt temp=85.0 vdd=1.9 | 6 | 2.449 | 7.5 | 5.8372 | 23.472 | 32.546 | 0.67038 | 4.3093 | 167.37 | 141.03 |
