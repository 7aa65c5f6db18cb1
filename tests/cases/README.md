# Measurement cases

The CSV records in this directory are written by `make_cases.py` and must not be edited by hand. To change a case, we edit the generator and run `python3 tests/cases/make_cases.py`, which rewrites every record here. The test suite regenerates the records into a scratch directory and fails if they differ from the stored ones.

Every record is an ideal staircase with a 25 ps LSB, code k starting at 3 + 25k ps, sampled every 1 ps from -10 ps to 260 ps. The cases depart from it as follows:

| Record | Change | Expected |
| --- | --- | --- |
| `known_step` | none | LSB 25 ps, offset 2.5 ps, zero DNL and INL |
| `known_step_swapped` | interval negated (start and stop swapped) | LSB -25 ps, same DNL and INL |
| `truncated` | sweep stops at 180 ps, before code 8 | error |
| `garbled` | letter O in the interval of the 100 ps line | error |
| `spurious_high` | code 6 at 10 ps | T1 to T6 one sample early |
| `dnl_positive_first` | transition shifts 0, 0, -2, -5, 2, -2, 0, 0 ps | worst DNL positive, ahead of the largest negative |
| `dnl_negative_first` | transition shifts 0, 0, 2, 5, -2, 2, 0, 0 ps | worst DNL negative, ahead of the largest positive |
| `dnl_positive_last` | transition shifts 0, 2, -3, -7, 1, 0, 0, 0 ps | worst DNL positive, after the largest negative |
| `dnl_negative_last` | transition shifts 0, -2, 3, 7, -1, 0, 0, 0 ps | worst DNL negative, after the largest positive |
| `dnl_positive_last_swapped` | `dnl_positive_last` with the interval negated | LSB -25 ps, same DNL and INL |

The shifts keep both the fitted and the endpoint LSB at exactly 25 ps, so the DNL and INL can be read off the shifts. Note that each uneven record has the opposite INL pattern to its DNL pattern, so the worst-value selection is checked for both signs and both orders in INL as well.

## Model cases

The model tests read small hand-written inputs, which are not generated.

| File | Content | Expected |
| --- | --- | --- |
| `model_good.txt` | a parameter file of the converter model | reads, K = 21 ps uA, threshold 108 ps |
| `model_missing.txt` | the same without `k_ps_ua` | error |
| `model_garbled.txt` | letter O in the value of `close_ps` | error |
| `model_no_curve.txt` | the values without the soft-close rows | error |
| `model_no_current.txt` | `model_good.txt` without the I2 of code 11 | error |
| `model_nan_current.txt` | `model_good.txt` with nan for the I2 of code 11 | error |
| `stage_good.log` | four stage rows as the stage deck of the model bench echoes them | reads |
| `stage_garbled.log` | letter O in the tau1 of code 8 | error |
| `stage_failed.log` | a failed tau2 measure (-1) at code 3 | error |
