# Crossings of the specified ranges

Written by crossings/table.py from the runs of `make crossings` (extraction of the drawn
line array, the other cells from their schematics; stage, calibrate and landing benches,
one run each). A blank cell is a figure that the run did not print.
The code at 25 ps is read off the stage LSB at codes 0, 6, 8 and 15, linear between them;
the trim code is the one that the FSM found in the calibrate run. The landing bench
calibrates again on the convert bench's circuit and then reads the last of three
150 ps calibration frames at its landing code and at the code above it.

| where | trim | settle_us | landing_trim | ones_at_landing | ones_above | landing_faults | code at 25 ps | lsb_code0_ps | lsb_code6_ps | lsb_code15_ps | step_min_ps | step_max_ps | tau1_ps | tau2_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff temp=-20.0 vdd=1.7 | 2 | 4.081 | 2 | 7 | 5 | 0 | 3.6 | 5.3485 | 37.73 | 52.353 | 1.0098 | 7.5923 | 186.54 | 143.76 |
| ff temp=-20.0 vdd=1.9 | 2 | 4.118 | 2 | 6 | 5 | 0 | 3.0 | 7.6753 | 41.815 | 57.913 | 0.8055 | 7.4232 | 168.63 | 120.9 |
| ff temp=85.0 vdd=1.7 | 7 | 4.192 | 7 | 6 | 5 | 0 | 9.0 | 2.1069 | 21.621 | 31.9 | 0.75803 | 4.5795 | 168.89 | 143.98 |
| ff temp=85.0 vdd=1.9 | 4 | 3.949 | 4 | 6 | 5 | 0 | 5.4 | 4.3328 | 27.461 | 37.351 | 0.54487 | 5.3409 | 152.84 | 121.9 |
| ff_passives_high | 4 | 3.949 | 4 | 6 | 5 | 0 | 5.4 | 4.3328 | 27.461 | 37.351 | 0.54487 | 5.3409 | 152.84 | 121.9 |
| ss temp=-20.0 vdd=1.7 | 4 | 4.052 | 4 | 6 | 5 | 0 | 4.7 | 2.5913 | 31.221 | 47.548 | 1.2613 | 6.2282 | 235.33 | 198.88 |
| ss temp=-20.0 vdd=1.9 | 3 | 4.219 | 3 | 6 | 5 | 0 | 3.8 | 5.2268 | 36.44 | 51.289 | 0.82255 | 7.099 | 200.37 | 159.25 |
| ss temp=85.0 vdd=1.7 | 11 | 4.173 | 11 | 6 | 5 | 0 | 10.7 | -0.096667 | 18.466 | 30.966 | 1.0708 | 4.0455 | 221.4 | 199.59 |
| ss temp=85.0 vdd=1.9 | 11 | 4.204 | 11 | 6 | 5 | 0 | 10.2 | 1.5533 | 20.138 | 30.47 | 0.6297 | 4.0897 | 185.9 | 162.66 |
| ss_passives_low | 4 | 4.052 | 4 | 6 | 5 | 0 | 4.7 | 2.5913 | 31.221 | 47.548 | 1.2613 | 6.2282 | 235.33 | 198.88 |
| tt temp=-20.0 vdd=1.7 | 3 | 4.199 | 3 | 6 | 5 | 0 | 4.2 | 4.1045 | 33.991 | 49.598 | 1.1341 | 6.6773 | 207.54 | 168.61 |
| tt temp=-20.0 vdd=1.9 | 2 | 4.078 | 2 | 7 | 5 | 0 | 3.3 | 6.4708 | 40.169 | 54.863 | 1.0646 | 7.6847 | 182.86 | 137.77 |
| tt temp=85.0 vdd=1.7 | 10 | 3.949 | 10 | 6 | 5 | 0 | 10.7 | 0.96983 | 19.354 | 30.261 | 0.79178 | 4.153 | 191.52 | 168.9 |
| tt temp=85.0 vdd=1.9 | 7 | 4.216 | 7 | 6 | 5 | 0 | 7.4 | 2.8095 | 23.499 | 33.008 | 0.6089 | 4.4742 | 165.98 | 139.84 |
