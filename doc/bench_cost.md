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
  been sampled, and during the reset only for one pulse 2 ns after power-up,
  which makes the co-simulated FSM evaluate its reset (trim 1000).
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

- Every converter run is still above 6 min. At reltol=1e-4 trtol=1 a frame
  costs about 8 s on an idle core, so the function bench (59 test frames and
  10 calibration frames) cannot come below about 9 min, and the convert bench
  (49 and 10) about 8 min, without faster frames.
- The option check bench's windows no longer hold the transitions (below), so
  no looser option can be judged until they are placed again.

## Device bypass

ngspice can skip the evaluation of a device whose terminal voltages have not
moved (`.option bypass=1`). On a short deck of six 12 ns frames at trim code 6
and tt, run alone on an idle machine, it cut the transient time from 58.7 s to
33.4 s with the same number of timepoints. The option check bench was then run
with bypass in the configuration's options and bypass=0 in its reference pass.
Both passes read the same code in all 168 frames, but that says nothing,
because no transition lay inside its window any more: every window read one
code throughout (the edge detector, the trim DAC and the load pair have moved
the transitions since the windows were placed). The bypass pass took 1409 s and
the reference pass 1255 s, each beside four to six other simulations, and a
function run with bypass took 657 s for 69 frames, no faster per frame than
before. Bypass was not adopted, and the windows of the check bench must be
placed again before it is used.

## Function staircase

The rising and falling staircases of the function bench now run on one 10 ps
grid from -10 ps to 250 ps (27 frames each way) in place of 5 ps (53 each
way), so the bench has 59 test frames instead of 111. Every code of at least
20 ps still holds at least one frame each way, which is what the missing-code
and order checks need. The up and down transitions are compared within one
step (10 ps) instead of 5 ps. The short pulse at 100 ps is compared with the
rising staircase at 90 ps and 110 ps. At tt the bench gave code faults 0, trim
5 and a staircase LSB of 24.29 ps (`signoff sim signoff/eistak.toml function
--corner tt`, schematic, with bypass on), in 657 s of CPU beside four other
simulations.

## Convert and lines staircases, and CI

The convert bench places its transitions on a staircase of 5 ps steps from
-10 ps to 230 ps (49 frames), in place of 2 ps steps up to 260 ps (136 frames)
at the first landing and 4 ps steps (61 frames) at the previous one, so that
its 23 runs (three corners and 20 mismatch samples) fit in CI's time beside the
model and flow benches. Calibration puts transition 6 at 150 ps, so transition
8 stays below 230 ps for any LSB up to 40 ps. A transition is then placed
within 2.5 ps, which can move a code width by up to 5 ps (0.2 LSB) and an
endpoint INL by 0.1 LSB against a fine staircase. The lsb, dnl and inl rows
keep their limits.

The CI run of the previous landing (4 ps convert steps, 111 function frames)
took 6500 s of its 7200 s. Its convert runs took 23 to 26 CPU minutes and its
function runs 27 to 29 with every core busy. The model bench and the model
fault add about six runs of the model bench, so the convert and function cuts
are needed to stay well inside the limit.

The lines bench of the drawn array steps by 6 ps from -10 ps to 420 ps (73
frames) in place of 3 ps (144 frames). Its LSB is about 41 ps, so a transition
is placed within 0.07 LSB. At tt it gave a worst DNL of 0.17 LSB against 0.07
LSB at 3 ps, an LSB of 40.93 ps and an offset of -19 ps (`signoff sim
signoff/eistak_lines.toml lines --corner tt`, extracted), in 379 s of CPU on a
loaded machine. The planted layout fault gave a DNL of 5 to 6 LSB at 3 ps.

The two configurations run side by side in `make test`, so the drawn lines'
benches use the cores that the converter's last mismatch samples leave idle.

## FSM clock as a digital source

The calibration clock reaches the FSM through an analog pulse source and an
ADC bridge, so each of its edges is a breakpoint of the analog solver. With the
clock written as a digital source (XSPICE d_source) straight into the FSM, the
calibrate deck at tt took 147 s against 166 s and gave the same trim (5),
done time (2.141 us) and bias settling (1.842 us), both decks run side by side
by ngspice on copies of the deck that `signoff sim` wrote. That is 19 s of a
converter run of several hundred, so the analog clock was kept.

## Clean-clone run at commit 769f0c8

With the 10 ps function staircase, the 5 ps convert staircase, the 6 ps lines
staircase, the model bench and the flow bench, `.ci/run` on a clean clone took
73 minutes on 8 cores, against 108 minutes for the landing before (which had
neither the model nor the flow). The README gives each bench's CPU time from
that run. With every core busy a frame cost about 19 s, twice as much as on an
idle core, so the function runs took 1329 s to 1369 s there and 771 s to 814 s
in the fault runs that followed with fewer runs beside them.

## Extracted lines and 100 ns frames

The converter benches now simulate the extraction of the drawn array (about
1900 capacitors more than the schematic lines) and run their test frames every
100 ns instead of 12 ns (doc/failures/bias-kick-history.md). The gap costs
little, because nothing switches in it and the simulator takes its 1 ns
maximum step: a short deck of nine frames (eight at one interval, then one
with both edges free) took 88 s to 130 s at a 12 ns period and 92 s to 113 s
at 30 ns, 60 ns and 100 ns, with six to eight simulations on the machine's
eight cores. In the runs of `signoff sim` that chose the new currents and
sizes (2026-12-24, six to nine simulations at once), ngspice's analysis time
was 940 s and 995 s for a function run at tt and ss, 640 s to 765 s for a
convert run, 194 s for a calibrate run and 325 s for the power run, about what
the schematic lines cost in the CI run at commit 769f0c8.

## Clean-clone run at commit 103aba1

With the extracted lines in every converter bench, 100 ns test frames and the
same staircases, `.ci/run` on a clean clone took 89 minutes on 8 cores
(73 minutes at commit 769f0c8). The spec check took 4099 s and the faults
1244 s of wall time. With every core busy, a function run took 1348 s to
1408 s of CPU, a convert run 856 s to 1259 s (median 1013 s) and a model run
468 s to 514 s; the README gives every bench. A function run cost about what
it did at commit 769f0c8 (1329 s to 1369 s), a convert run about 27% more
(median 797 s there), and a model run about 40% more (336 s to 410 s there).
The runs of `signoff sim` with six to nine simulations beside them were about
30% cheaper (940 s for a function run at tt).
