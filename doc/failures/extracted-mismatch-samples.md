# Mismatch samples on the extracted lines

## Seen

In the clean-clone run of `.ci/run` at commit 103aba1, the first with the
extracted line array in the converter, the inl row over the 20 mismatch
samples at tt gave a worst endpoint INL of 1.23 LSB (sample 6) and 1.09 LSB
(sample 14), against 0.94 LSB on the schematic lines. The median fell from
0.39 LSB to 0.46 LSB. The offset sigma grew from 6.6 ps to 9.7 ps, and the
calibrated LSB of the samples spans 19.6 ps to 27.9 ps.

Both worst samples have their two top codes wide and the rest near the mean:

| sample | trim | offset | transitions 1 to 8 (ps) | code widths 6, 7 |
|---|---|---|---|---|
| 6 | 10 | +10.4 ps | 32.5, 62.5, 77.5, 92.5, 112.5, 137.5, 177.5, 227.5 | 40, 50 ps |
| 14 | 15 | +13.9 ps | 32.5, 57.5, 72.5, 92.5, 107.5, 127.5, 157.5, 202.5 | 30, 45 ps |

Sample 14 also rails the trim: with an offset of +13.9 ps, transition 6 stays
below 150 ps even at code 15, so the search keeps every bit and the LSB is
19.6 ps, under the 20 ps of the lsb row (which is judged at the corners, not
over the samples).

## Cause

Not traced. Two codes 15 ps to 25 ps too wide at the top of a line is about
four times the pair-LSB sigma of the pair bench (4.6 ps to 5.8 ps on the
schematic), and it happens in two samples of twenty, so a random draw of two
pairs is unlikely to be all of it. Both samples run at high trim codes, where
the stop line is fastest, and a late capture of S7 and S8 against the strobe
would push transitions 7 and 8 up in this way. Sample 4 also lands on code 10
and has an INL of 0.13 LSB, so the trim code alone does not explain it.

The capture bench, which measures the strobe against S8, could not be run at
the new 100 ns frame period: eistak/capture.py reads its frames at the 12 ns
period of the deck, and a run with `--at period=100n` gave no record.

## Next

- Give the capture bench its frame period as a parameter that its reader
  takes, and measure the strobe after S8 at codes 8, 12 and 15 at tt, ss and
  ff on the extracted lines.
- Run the pair bench over the 20 samples on the extracted lines, to see
  whether pairs 7 and 8 of samples 6 and 14 are the slow ones.
- Re-centre the offset under mismatch: a sample with an offset of +14 ps needs
  more than code 15.
