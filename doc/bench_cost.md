# Bench cost

Almost all of the CPU time of the converter benches goes into the frames that
convert: every clka and clkb edge runs through 18 line stages, the edge
detector and the hold latches, at reltol=1e-4 and trtol=1. A 12 ns staircase
frame costs about 8 to 11 s of one core at tt, so a bench costs roughly its
frame count times that, plus the calibration before it. Every time below is the
user CPU time of one run at tt (`/usr/bin/time -f '%U %S'` around `signoff sim
signoff/eistak.toml BENCH --corner tt`, or ngspice's own "Total analysis time"
for one pass of a deck). The machine was shared with other work, and most runs
had one other simulation of ours beside them, so the times are a few tens of
percent above those of an idle core.

## What was changed

- The calibration runs on 10 frames of 250 ns that start 0.2 us after reset
  release, in place of 18 frames from 0.2 us after power-up. The search needs 9
  (a first discarded frame, then two frames a bit), and one more is margin. The
  frames before release were never used by the FSM.
- The FSM clock runs from 0.1 us before reset release until the spare frame has
  been sampled, and not during the reset.
- The test frames start 0.1 us after the spare frame (3.8 us, before 5.0 us).
  The calibrate bench now runs up to that time and watches the stop-line bias
  in the idle time after its last frame as well, so its settling figure covers
  the whole gap before the test frames.
- therm is loaded by sky130_fd_sc_hd__buf_2 (A pin 1.727 fF in the kit's
  Liberty at tt, 25 C, 1.8 V) in the function, convert and power benches, in
  place of the D pin of sky130_fd_sc_hd__dfxtp_1 (1.678 fF), which is 3% less.
  The calibrate bench keeps the real flip-flops, and it runs at every corner.
  The convert bench had no therm load before and now has the buffers.
- Every timing of the stimuli stays in eistak/stimulus.py. Test frames keep
  clka high for 6 ns, which leaves 2 ns over a conversion of 4 ns from clka
  rising to the capture strobe.

## Results

| run | bench, options | CPU time | figures |
|---|---|---|---|
| before the change | function, reltol=1e-4 trtol=1 | 1646 s | code faults 0, trim 6, staircase LSB 25.54 ps |
| after the change | function, reltol=1e-4 trtol=1 | 1076 s | code faults 0, trim 6, staircase LSB 25.54 ps, identical rising staircase |
| after the change | calibrate, reltol=1e-4 trtol=1 | 172 s | settle 2.367 us (done 2.141 us, bias 2.367 us), trim 6 |
| after the change | power, reltol=1e-4 trtol=1 | 262 s | 5.98 uW, done high at the start of the window |
| after the change | function, reltol=1e-3 trtol=1 | 528 s | code faults 2 (out of order at 65 ps and 155 ps, falling), trim 7 |
| after the change | function, reltol=1e-3 trtol=7 | 622 s | code faults 1 (out of order at 65 ps, falling), trim 7 |

The function bench drops by 35% at the tolerances of today, from the
calibration and the lighter load alone. The calibration settling figure grows
from 2.33 us to 2.37 us because the bias is now watched after the last frame
as well, and the power from 5.9 uW to 5.98 uW. The calibrate and power benches
were not timed before the change. Both looser settings broke the
function row at tt, so the tolerances stay as they are.

## Option check

The check bench (benches/check.sp) holds tdc_top at trim code 6 from the bench,
with no FSM, and runs a staircase of fine windows around transitions 1 to 8
twice, first with the options of the configuration and then with reltol=1e-4
trtol=1. Its post script places each transition in its window by counting and
prints the largest shift. An option set may be loosened only when every
transition stays within 0.2 ps (with 0.1 ps steps, a shift of at most one
step).

| run | windows | options of the first pass | first pass | reference pass | result |
|---|---|---|---|---|---|
| 1 | 8 windows of +-4 ps, 0.5 ps steps, 136 frames | reltol=1e-3 trtol=7 | 256 s | 1230 s | codes scatter by up to 3 codes inside every window; reference monotonic |
| 2 | 7 windows of +-0.3 ps at 0.1 ps, one of +-2 ps at 0.2 ps, 70 frames | reltol=1e-3 trtol=1 | 259 s | 590 s | transition 1 leaves its window, codes of windows 2 to 4 not monotonic |
| 2, KLU | as run 2 | reltol=1e-4 trtol=1 with the KLU solver | 405 s | (run 2) | 3 of 70 frames differ: transition 4 later by 0.2 ps, transition 7 earlier by 0.1 ps |

The KLU pass was run by ngspice directly on the deck that `signoff sim` wrote
for run 2, with `klu` added to its options line and the second pass removed.
KLU saves about 30% but moves transition 4 by one step more than the 0.2 ps
allowed, so it is not used.

Run 2 also showed that a transition moves with the frames before it: at the
same reference options, transitions 1, 5 and 6 lay up to 0.5 ps away from
where run 1 had placed them. The windows of the check bench have been widened
to +-1 ps around the places found (168 frames), and the bench has not been run
in that form yet.

## Open

- Every converter run is still above 6 min. At reltol=1e-4 trtol=1 a staircase
  frame costs about 8 s, so the function bench (111 test frames) cannot come
  below about 15 min without fewer frames or faster frames.
- The convert bench was not run after the change. With 136 frames it is
  expected near 20 min.
- The falling staircase of the function bench and the 2 ps convert staircase
  keep all their frames. Fewer frames would change what the function and
  convert figures check, and was not tried.
- No CI run was timed after the change.

## Convert staircase and CI

The convert bench places its transitions on a staircase of 4 ps steps from
-10 ps to 230 ps (61 frames), in place of 2 ps steps up to 260 ps (136
frames), so that its 23 runs (three corners and 20 mismatch samples) fit in
CI's time. Calibration puts transition 6 at 150 ps, so transition 8 stays below
230 ps for any LSB up to 40 ps. A transition is then placed within 2 ps, which
can move a code width by up to 4 ps (0.16 LSB) against a fine staircase. The
lsb, dnl and inl rows keep their limits. In a clean-clone run of the previous
step (3 ps, 91 frames) a convert run took 23 to 26 CPU minutes and a function
run 27 to 29 with eleven runs on the eight cores, which would have brought the
whole CI to about 110 of its 120 minutes. The two configurations run side by
side in `make test`, so the drawn lines' benches use the cores that the
converter's last mismatch samples leave idle.
