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

Traced for sample 6 by a hand run of the convert bench over samples 1 to 6 at
tt (a copy whose deck also wrote S6, S7, S8, P7, P8 and P9; not kept as a
bench), which reproduced the CI figures (sample 6: INL 1.23 LSB, trim 10). In
each frame the time of each rising edge was taken from clka:

| figure, at Δt = 230 ps | sample 6 | no mismatch |
|---|---|---|
| S6 rises | 2043 ps | 2040 ps |
| S7 rises | 2296 ps | 2276 ps |
| S7's own delay | 253 ps | 235 ps |
| P8's own delay (P7 to P8) | 209 ps | 214 ps |

Start stage S7 of sample 6 is 18 ps slower than its nominal 235 ps, which
widens code 6 by that much (40 ps against about 22 ps). S8 then needs its
partner's close about 84 ps after S7 rises to pass, a few ps more than
without mismatch, and P8 is 5 ps faster, which together widen code 7 to
50 ps. S8 never rose in the frames below 230 ps, so the capture strobe is not
the cause: the stage did not pass. An 18 ps stage is 2.6 times the 7 ps sigma
of one free-running stage that the block sweep gave on the schematic, about
the largest of the 160 stages of 20 samples. It is the stage mismatch of the
inl row, made worse on the drawn lines, whose stages are slower (240 ps
against 180 ps) while the starved share stays near 0.2.

Sample 14 was not traced the same way. Its two top codes are wide in the same
pattern, and its offset of +13.9 ps rails the trim.

## Next

- Redesign the stage stack so that the unstarved part, which carries most of
  the mismatch, is a smaller share of the delay (the third INL attempt).
- Re-centre the offset under mismatch: a sample with an offset of +14 ps needs
  more than code 15.
- Give the capture bench its frame period as a parameter that its reader
  takes, so that it can run at the 100 ns frames; with `--at period=100n` its
  reader still took 12 ns frames and gave no record.
