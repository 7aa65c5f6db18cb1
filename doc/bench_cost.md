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

- The calibration runs on 8 frames of 550 ns that start 0.1 us after reset
  release. The search needs 7 (the top bit on the first, then a discarded
  frame and a deciding one for each later bit), and one more is margin. It
  first ran on 18 frames from 0.2 us after power-up, and then on 10 frames of
  250 ns, which decided each bit too early (failure note: The search decided
  on an unsettled stop bias).
- The FSM clock runs from 0.1 us before reset release until the spare frame has
  been sampled, and during the reset only for one pulse 2 ns after power-up,
  which makes the co-simulated FSM evaluate its reset (trim 1000).
- The test frames start 0.1 us after the spare frame, 4.6 us after reset
  release.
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
  costs about 8 s on an idle core, so the function bench (44 test frames and
  10 calibration frames) cannot come below about 7 min, and the convert bench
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

The calibration clock reached the FSM through an analog pulse source and an
ADC bridge, so each of its edges was a breakpoint of the analog solver. It is
now an XSPICE d_source that reads its edges from build/stim/clock.txt and
drives the FSM's clock input directly, with the same 20 ns period, the same
wake-up pulse at 2 ns and the same start and stop. The bridge no longer
carries clk.

We ran the calibrate deck that `signoff sim signoff/eistak.toml calibrate
--corner tt` wrote (extracted lines, real flip-flops on therm) by ngspice on
copies that differ only in the clock, with `rusage` counting the timepoints.

| clock, maximum step | CPU time | timepoints | Newton iterations |
|---|---|---|---|
| analog pulse and ADC bridge, 1 ns | 217.1 s | 16300 | 53321 |
| d_source, 1 ns | 147.7 s | 14011 | 47093 |
| d_source, 10 ns (section Maximum step in idle time) | 130.3 s | 10855 | 39875 |

The first two ran side by side with four other simulations on the machine,
the third earlier beside five. The digital clock saves 14% of the timepoints,
12% of the Newton iterations and 32% of the time. Why the time falls more
than the counts was not looked into.

Both give trim 8, done 2.141 us after release and bias settling at 2.763 us.
vbn2 differs by at most 0.82 mV after release (at 2.641 us, inside a
conversion) and by nothing at the end, against the 1 mV quarter step. The
digital clock is used in every bench that calibrates, through the stimulus
include that these benches share (the convert bench included).

An earlier pair of runs on the deck of that time gave 147 s against 166 s with
the same figures, and the analog clock was kept then, because 19 s looked
small against a converter run. The calibration is now a larger share of the
function bench and of the main job, so it is worth taking.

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
100 ns instead of 12 ns (failure note: Bias kick carried from frame to frame). The gap costs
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

## Lines bench

The lines bench of the drawn array is a command bench (`python3 -m
eistak.lines_bench`). It loads its deck once into an ngspice session and runs
each conversion as a transient of its own, 5.7 ns long, after altering the
stop source. The deck holds the extracted lines alone with the drivers, the
bias currents of trim code 8 and the next-stage loads of the old staircase
deck. en_stop rises at 0.2 ns, start at 1.2 ns and stop dt later, and the code
is read 0.3 ns after the stop edge has left P9. The placement converts -40 ps
and 280 ps first, which must read 0 and 8. It then places transitions 2 and 7
from a guess of -13 ps + 25 ps per code, predicts the others from the line
through those placed, and halves each bracket until it is at most 1 ps wide.

Every conversion starts from the operating point: both lines reset (start,
stop and en_stop low) and vbn1 and vbn2 at rest. This stands for a conversion
at the datasheet's shortest period of 100 ns. Each stage that fires kicks its
line's bias, and by 100 ns the bias has all but recovered from the kick of the
frame before. In the short converter deck of the failure note Bias kick
carried from frame to frame (trim 5, tt), vbn1 was 1.3 mV lower after a code 8 than after a code 0 at a 100 ns
period, and the start line 3 ps slower over stages 1 to 7, against 7.7 mV and
14 ps at 12 ns. The operating point is the limit that a longer period
approaches, so it leaves out that residual of about 0.4 ps a stage. The old
staircase ran its frames every 100 ns for the same reason, and paid for the
100 ns gaps as well.

| corner | worst DNL | LSB | offset | conversions | widest bracket | CPU time |
|---|---|---|---|---|---|---|
| tt | 0.18 LSB | 24.18 ps | -11.66 ps | 38 | 0.82 ps | 67 s, 79 s |
| ss | 0.35 LSB | 25.41 ps | -24.69 ps | 40 | 0.97 ps | 89 s |
| ff | 0.05 LSB | 25.90 ps | 0.06 ps | 40 | 0.78 ps | 75 s |

The figures come from `signoff sim signoff/eistak_lines.toml lines --corner
tt` (then ss, then ff) with the bench of commit ff1be4a on the extracted
array, and the CPU time is the bench's own placement_cpu_s. The machine was
shared with other simulations (load average 5 to 6 on 8 cores). The tt run was
made twice with the same codes. The 4 ps staircase of 73 frames took 408 s to
439 s a run in the clean-clone run at commit 103aba1, so the bench costs about
a fifth of what it did.

Against the 4 ps staircase (0.31, 0.23 and 0.09 LSB), the worst DNL moves by
up to 0.13 LSB, which is within the 0.16 LSB that a 4 ps step leaves on one
code width. At ss the wide code is code 1 (transitions at -4.7 ps and 29.6 ps),
so transition 1 lay only 5 ps above the low end of -10 ps of those runs. The
low end has since moved to -40 ps. The runs above were made before that
change, and the clean-clone run gives the figures with it.

The planted layout fault (stop stage P4 at the far end of a spare row) was run
once at tt on a patched copy (`patch -p1`, `make build`, then `signoff sim`).
The placement ran through in 32 conversions and 58 s of CPU, with transitions
3 to 8 all between 42.4 ps and 44.1 ps, codes 3, 4 and 6 missing and a worst
DNL of 6.1 LSB, so the lines_dnl row fails on its figure.

## Convert bench: placement

The convert bench (eistak/convert_bench.py, a command bench) loads the
converter with the co-simulated FSM into one ngspice session. The FSM
calibrates on the 10 frames of the calibrate bench, and its trim then reaches
tdc_top through a bench switch (an E source from the FSM's trim nets, turned
off, in series with a DC source) that holds the landing code. Each conversion
after that is a run of its own, from the operating point at that code to
4.5 ns after clkb, and the code is read from therm once the capture strobe
has risen. The placement (eistak/placement.py) converts -40 ps (-10 ps up to commit cf9e41d) and 250 ps
first, which must read 0 and 8, places transition 6 first and predicts each
next transition from the line through those placed, and splits each bracket
where it halves the chance of holding the transition until the bracket is at
most 1 ps wide. Every transition is then known within 0.5 ps (0.02 LSB). The
session holds one circuit, so every run keeps the mismatch draw of the
calibration.

Each placement run starts from the operating point: both lines reset, the
hold latches holding the word of the operating point, and vbn1 and vbn2 at
rest. That is the state in which a conversion starts at the specified 1 MS/s,
where 1 us separates the frames, and the limit that the datasheet's shortest
period of 100 ns approaches. At 100 ns the kick of the frame before has all
but decayed (1.3 mV on vbn1 and about 0.4 ps a stage after a code 8, in the
short deck of the failure note Bias kick carried from frame to frame). The
function bench keeps that history, because it converts a real sequence of
frames every 100 ns.

The same mismatch samples placed both ways at tt, the staircase by the convert
bench of commit bcf2a2a (5 ps steps, each transition within 2.5 ps) and the
placement by the bench above, both on the extracted lines:

| sample | method | transitions 1 to 8 (ps) | LSB (ps) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|
| no mismatch | staircase, 49 frames | 12.5 42.5 67.5 87.5 112.5 137.5 162.5 187.5 | 24.46 | 0.23 | 0.20 |
| no mismatch | placement, 38 conversions | 12.62 43.54 67.24 90.04 113.21 136.84 161.16 186.82 | 24.22 | 0.28 | 0.24 |
| sample 1 | staircase, 49 frames | 22.5 52.5 72.5 92.5 112.5 137.5 162.5 182.5 | 22.50 | 0.33 | 0.31 |
| sample 1 | placement, 41 conversions | 24.63 54.05 71.86 90.80 115.06 138.73 159.74 183.13 | 22.07 | 0.33 | 0.30 |
| sample 2 | staircase, 49 frames | 12.5 37.5 57.5 77.5 112.5 142.5 167.5 192.5 | 26.07 | 0.34 | 0.47 |
| sample 2 | placement, 44 conversions | 12.89 38.70 57.12 78.64 113.00 142.28 168.99 190.92 | 26.12 | 0.32 | 0.41 |

The two ways agree within 2.8 ps. Of the 24 transitions, 21 agree within the
staircase's 2.5 ps, and three lie beyond it by 0.04 ps to 0.26 ps (transition
4 without mismatch, transitions 5 and 7 of sample 1). That is less than the
0.5 ps by which a staircase transition moves with the codes of the frames
before it (Option check, above) plus the 0.1 ps of bypass, which the staircase
ran without. The staircase came from `signoff sim signoff/eistak.toml convert
--corner tt --samples 2` on a checkout of commit bcf2a2a, and the placement
from the same command at commit ce5e5ff with bypass, both with about eight
simulations on the machine. The staircase runs took 1291 s to 1325 s of CPU
each, the placement runs 461 s to 662 s, of which 174 s to 200 s was the
calibration.

At tt without mismatch the placement took 40 conversions and gave an LSB of
24.29 ps, a worst DNL of 0.28 LSB and a worst INL of 0.24 LSB (trim 8), in
165 s of CPU for the calibration and 313 s for the placement, with about four
other simulations on the machine. A conversion from the operating point costs
about as much as a frame of the staircase (about 2100 Newton iterations over
400 accepted timepoints, most of it BSIM4 device evaluation of about 700
devices), so the placement saves by needing fewer conversions for a finer
result, not by cheaper ones.

## Simulator options judged on the placement

The option check bench (fixed windows of a fine staircase) is gone. Its
windows had stopped holding the transitions, and the placement below judges an
option set on every transition without windows to keep up to date.

A tolerance or solver option is taken only where the placement shows that no
transition moves by more than its resolution. Each option set below placed
transitions 1 to 8 at trim code 8 and tt on the extracted lines, without
mismatch, with the convert bench's deck holding the code, one run each, with
four to eleven simulations on the machine's 8 cores (so the CPU times compare
with each other, not with an idle core).

| options beside reltol=1e-4 trtol=1 | conversions | CPU time | transitions 1 to 8 (ps) |
|---|---|---|---|
| none | 40 | 400 s | 12.69 43.76 67.10 89.43 113.40 137.19 161.68 187.50 |
| bypass=1 | 40 | 307 s | 12.76 43.73 67.48 89.63 113.40 137.19 161.68 186.83 |
| klu | 40 | 481 s | 12.76 43.73 67.48 89.63 113.40 137.19 161.68 186.83 |
| method=gear | 40 | 522 s | 13.15 43.27 67.05 89.29 112.64 136.45 160.98 186.82 |

- Device bypass read every conversion as the reference did up to 187.136 ps,
  which it read as code 8 against code 7, so the two searches then took
  different intervals. Transitions 1, 3 and 8 were bisected again to 0.1 ps
  with and without bypass. Transitions 1 (12.38 ps to 12.47 ps) and 3
  (67.25 ps to 67.34 ps) fell in the same 0.1 ps bracket, and transition 8
  moved by one bracket, from 187.17 ps to 187.25 ps without bypass to
  187.09 ps to 187.17 ps with it. Bypass saves about 23% and is taken in
  every configuration.
- KLU gave the codes of bypass and no saving in this run. The circuit has
  4735 equations with few non-zeroes, and most of the time goes into device
  evaluation, not into the factorisation (131 s of load against 38 s of
  factor and 17 s of solve in a calibration run). KLU is not used.
- Gear integration was slower and moved transitions 6 and 7 by 0.7 ps. It is
  not used.
- trtol makes no difference in a deck with the co-simulated FSM. One
  conversion of the convert deck took 403 timepoints at trtol 1, 2, 4 and 7.
  Without the FSM, trtol=2 saved 20% of the iterations of one conversion and
  moved the capture strobe by 2 ps, and trtol=7 saved half and moved it by
  12.5 ps. No placement was run without the FSM at a looser trtol, so trtol
  stays at 1 in every deck.
## Maximum step in idle time

The transient of every bench was capped at a 1 ns step, which sets the step
count in the idle time between frames. The step bench (benches/step.sp) holds
the trim at the landing code and sends seven frames whose clkb lags clka by
300 ps, so that both edges run the whole line. Three frames have the shape of
a calibration frame (250 ns, clka high 100 ns) and four that of a test frame
(100 ns, clka high 6 ns). It runs once with each maximum step, and its post
script takes the rising edge of S1 to S8 and P1 to P9 in every frame, from
clka's own edge, and prints the largest move against the 1 ns pass, of an edge
alone and of a start stage against its stop stage (which is what moves a
transition). A maximum step is adopted only where both stay within 0.5 ps and
the calibrate bench keeps its trim, done time and a bias within a quarter
trim step (1 mV) of the 1 ns run.

| maximum step | edge moved | start against stop stage | CPU of the pass |
|---|---|---|---|
| 1 ns | (reference) | (reference) | 89.6 s |
| 5 ns | 0.135 ps | 0.247 ps | 83.2 s |
| 10 ns | 0.192 ps | 0.245 ps | 91.5 s |

(`signoff sim signoff/eistak.toml step --corner tt`, extracted lines, trim 8,
beside three to five other simulations.) The step bench itself shows no gain,
because its idle time is short against its frames. On the calibrate deck with
the digital clock, a 10 ns step gave the same trim (8), done time (2.141 us)
and bias settling (2.763 us), with vbn2 within 0.84 mV of the analog-clock run
after release (table above). A 10 ns maximum step is therefore used in the
function, calibrate, power, main and codes benches. With the digital clock
and the 10 ns step, the power bench at tt gave 7.972 uW (7.973 uW in the
clean-clone run at commit 103aba1) in 374.9 s of CPU beside seven to ten other
simulations. The convert bench keeps its 1 ns step until its replacement is
judged on its own.

## Function frames

The function bench now sends 44 test frames instead of 59:

- The rising staircase is unchanged, 27 frames on a 10 ps grid from -10 ps to
  250 ps, and carries the missing-code and order checks, so every code of at
  least 10 ps still holds a frame.
- The falling staircase steps by 20 ps on the same grid, from 250 ps to
  -10 ps (14 frames instead of 27). It keeps the order check and the check
  below zero.
- The history rule now compares every falling frame with the rising frames one
  step (10 ps) either side of it, the rule that the short pulse already had. A
  falling frame must read a code between those two. A shift of the down
  transitions of at most one step is never counted, and a shift of three
  steps (30 ps) is counted at every transition (unit tests). Before, the two
  transitions were placed from the staircases and compared within one step.
- The two clear frames at -10 ps are gone. The special frames now follow the
  falling staircase as no stop edge, short pulse, late stop, so each reads a
  code other than the frame before it, and a held code cannot pass.

| run | test frames | CPU time, first pair | CPU time, second pair | figures |
|---|---|---|---|---|
| before (analog clock, 1 ns step) | 59 | 898.8 s | 1416.2 s | code faults 0, trim 8, staircase LSB 24.29 ps |
| after (digital clock, 10 ns step) | 44 | 844.9 s | 936.9 s | code faults 0, trim 8, staircase LSB 24.29 ps, same rising staircase |

All are ngspice's analysis time of `signoff sim signoff/eistak.toml function
--corner tt` (extracted lines). The first pair ran at different times, the
run before with three other simulations beside it and the run after with six
to seven, so those two times are not comparable. The second pair was started
together and ran side by side with eight to ten other simulations on the
machine, and there the bench after the change took 34% less. Every run read
the same codes on the rising staircase.

## Codes bench

The codes bench (benches/codes.sp) holds the trim from DC sources at the code
on which the FSM lands at each corner (8 at tt and ss, 6 at ff, clean-clone
run at commit 103aba1) and has no FSM. It sends a frame without a stop edge, a
frame at -10 ps, then one frame in the middle of every code from 8 down to 0.
Its post script prints each code and code_faults, the sum of bubbles, missing
codes, codes read twice, codes out of order, a wrong code below zero and a
wrong code without a stop edge. The codes row asks for 0 at every corner.

The middle of each code is halfway between the first and the last frame that
read it on a 10 ps staircase at the landing trim: at tt the function bench
above, at ss and ff the codes bench run with a 27-frame staircase in place of
its frames (1 ns maximum step, 449.8 s and 443.8 s of CPU, seven simulations
on the machine).
Every frame is then at least 5 ps inside its code.

| corner | tt | ss | ff |
|---|---|---|---|
| transitions 1 to 8 within (ps) | 10-20, 40-50, 60-70, 80-90, 110-120, 130-140, 160-170, 180-190 | 0-10, 40-50, 60-70, 80-90, 110-120, 130-140, 160-170, 190-200 | 10-20, 40-50, 60-70, 80-90, 110-120, 130-140, 150-160, 180-190 |
| frames of codes 0 to 8 (ps) | 0, 30, 55, 75, 100, 125, 150, 175, 210 | -5, 25, 55, 75, 100, 125, 150, 180, 220 | 0, 30, 55, 75, 100, 125, 145, 170, 210 |

Transition 1 lies just above zero at ss. A first codes run with code 0 at 0 ps
and the frames in rising order read 1 there, after the frame without a stop
edge, so code 0 is taken at -5 ps at ss and the codes run from 8 down, which
puts code 0 after code 1 as on the staircase. The frames must be placed again
whenever a change of the circuit moves a transition by more than 5 ps.

| corner | tt | ss | ff |
|---|---|---|---|
| code faults | 0 | 0 | 0 |
| CPU time | 143.0 s | 180.3 s | 161.9 s |

(`signoff sim signoff/eistak.toml codes --corner CORNER`, extracted lines,
four to seven simulations on the machine, analysis time of ngspice.) Every
frame read its own code at every corner.

The two circuit faults that reran the function bench now run the codes bench
at its three corners. On patched copies at tt:

- Swapped hold inputs: code faults 1, the code-5 frame reads 11110100, a
  bubble (154.7 s of CPU).
- Stop stage P5 on the start bias: code faults 6, the code-7 frame reads 8,
  the code-4 frame 3 and the code-3 frame 2 (181.2 s of CPU). With the fault
  the FSM lands on trim 9 in the function bench and reads every code, but at
  the landing trim of the healthy converter transitions 3, 4 and 8 move past
  the frames beside them, so this fault is now caught and has left the
  pending list.

## Main job

`make sim` runs the main bench (benches/main.sp) at tt: reset, calibration by
the FSM as in the function bench, then the eleven frames of the codes bench.
It prints the trim, each code, code_faults and ngspice's analysis time, and
has no row.

| run | machine | CPU time | figures |
|---|---|---|---|
| `signoff sim signoff/eistak.toml main --corner tt` | five to six other simulations | 328.6 s | trim 8, every code read, code faults 0 |
| `make sim` on a clean clone of the branch | seven to ten other simulations | 358.5 s of analysis, 375.9 s from start to end (`/usr/bin/time`) | trim 8, every code read, code faults 0 |

| `make sim` on a clean clone of commit 66d94e4, empty HOME | no other simulation | 238.1 s of analysis, 257.6 s from start to end, 255.4 s user and 3.0 s system CPU | trim 8, every code read, code faults 0 |

All are extracted lines. The build takes about 15 s of the last run. On the
otherwise idle machine the main job took 4.3 min, inside the 5 min that it
must meet, against about 6 min beside seven to ten other simulations.

## Predicting transitions from the race margins

A conversion far above transition 8 shows, for every stage k, the time from
the start edge leaving S(k-1) to pn(k) closing S(k). If the critical margin of
a stage were the same in every stage, those margins would predict every
transition once one is placed, and the placement could start each bracket
within about 1 ps. We tried it on the placement at trim code 8 and tt (no
mismatch, bypass). The margins at 250 ps ran from 388 ps at stage 1 to 214 ps
at stage 8, so the predicted code widths fell from 28 ps to 21 ps along the
line, while the placed widths stay near 24 ps (the bias kick of a full
conversion speeds the start line along the line, which a conversion that stops
at stage k does not see). The placement took 39 conversions against 40, so
the prediction was dropped.

## Clean-clone run at commit b3d8eca

With the placement in the convert, lines and model benches, device bypass,
the digital calibration clock, the 10 ns step, 44 function frames and the
circuit faults on the codes bench, `.ci/run` on a clean clone took 54 min on
8 cores, and `make test` 20155 s of CPU (20060 s user and 95 s system, 5.6
CPU-hours), against 89 min and about 11.7 CPU-hours at commit 103aba1. The
README gives every bench. The 23 convert runs took 13300 s of it (476 s to
783 s each, of which 119 s to 199 s was the calibration), the three function
runs 2750 s, the model runs 1250 s and the model fault 1050 s. The sum is
above the 4 CPU-hours of the plan, which stays pending (bench_cost).

That run failed its faults check on one item: with the planted model fault at
ss the model landed so low that transition 1 lay below a zero interval, where
no conversion can place it (a clkb already high when clka rises counts as a
zero interval), and the model bench stopped. The bench now takes the
transistor LSB from the transitions above zero in that case (commit b6271a6).

## Transient tolerance with the co-simulated FSM

In a circuit that holds XSPICE code models, ngspice took the same steps
whatever trtol the options line gave, and took longer steps only when the
shell variable xtrtol was set (`set xtrtol=7` in .spiceinit). That is why
trtol made no difference in the decks with the FSM (Simulator options judged
on the placement, above). The convert deck at trim 8 and tt, three
conversions (100 ps, 37 ps, 150 ps), took 405, 356 and 426 timepoints with
trtol=1 or trtol=7 on the options line, and 187, 170 and 203 with `set
xtrtol=7`, about half the CPU time.

The looser tolerance was judged on the placement, at trim 8 and tt without
mismatch on the extracted lines, with each transition bisected to 0.2 ps
(deck of `signoff sim signoff/eistak.toml convert --corner tt --samples 0`,
run through eistak.convert_bench.open_converter with the options changed):

| setting | conversions | transitions 1 to 8 (ps) | moved against trtol=1 (ps) |
|---|---|---|---|
| trtol=1 (as used) | 55 | 12.39 43.89 67.31 89.80 113.28 137.06 161.60 186.99 | (reference) |
| xtrtol=2 | 55 | 12.67 43.29 67.09 89.40 112.55 136.47 160.59 185.84 | +0.28 -0.60 -0.22 -0.40 -0.73 -0.59 -1.01 -1.15 |
| xtrtol=7 | 59 | 12.89 44.17 65.02 87.27 111.11 134.60 160.45 185.04 | +0.50 +0.28 -2.29 -2.53 -2.16 -2.45 -1.15 -1.95 |

Both move transitions by more than the 0.5 ps of the placement, so trtol stays
at 1 and xtrtol is not set. The xtrtol=2 run saved 15% of the CPU time of the
reference run beside it.

## Grid-aligned splitting

The placement split each bracket where it halves the chance of holding the
transition, at any point. A bracket then often closed at 1.1 ps to 1.9 ps and
took one more conversion to reach 1 ps. The split is now taken on a grid of
1 ps cells with the predicted transition in the middle of a cell, and the
Cauchy spread of a prediction is 4 ps instead of 3 ps. The conversion counts
were first compared on stepped records with known transitions (the records of
the three runs in the table of Convert bench, placement, and 200 drawn records
with an LSB of 20 ps to 28 ps, offsets of sigma 8 ps and code widths of
sigma 5 ps; a script outside the repository that calls eistak.placement):

| split | no mismatch | sample 1 | sample 2 | 200 drawn records, mean (worst) |
|---|---|---|---|---|
| anywhere, spread 3 ps | 39 | 41 | 44 | 46.1 (56) |
| on the 1 ps grid, spread 4 ps | 35 | 38 | 40 | 41.6 (49) |

Every record was placed within 0.5 ps both ways. On the simulator, `signoff
sim signoff/eistak.toml convert --corner tt --samples 0` took 35 conversions
against 38 before, with trim 8, an LSB of 24.30 ps (24.22 ps before), a worst
DNL of 0.27 LSB and a worst INL of 0.24 LSB; `signoff sim
signoff/eistak_lines.toml lines --corner tt` took 34 conversions and gave a
DNL of 0.22 LSB and an LSB of 24.21 ps. The prediction of each transition
from those placed before it is left as it was: its error, about one code's
DNL, is what the remaining conversions pay for.

## Race margins at the transitions

A second try at better predictions measured, in conversions 0.5 ps above each
placed transition (trim 8, tt, no mismatch), the time from s(k-1) rising to
pn(k) falling for every stage that the start edge passed, less the distance
from that conversion down to transition k. At its own transition the margin of
every stage lay at 146.1 ps to 147.0 ps, but seen from the conversion one code
higher it read 152 ps to 159 ps, and from 250 ps 144.5 ps to 154.2 ps, so a
conversion predicts the transition below it no better than the line through
the placed transitions does. It is not used.

## Calibration stops before the spare frame

The FSM decides its last bit on the ninth calibration frame, and the tenth is
a spare (stimulus, CALIBRATION). The convert bench now ends its calibration
transient 10 ns before the spare frame rises, and still fails if done has not
risen by then. At tt the calibration took 7526 accepted timepoints, of which
the spare frame held 697 (its rising and falling edges), so about 9% of the
calibration is saved in each of the 23 convert runs. The landing trim and every
figure at tt were as before (trim 8, run above). The calibrate, function,
power and main benches keep the whole calibration, because they judge or use
the time after done.

## Simulations side by side

The CPU time of one simulation grows with the number of simulations running
beside it on this machine. Three conversions of the convert deck at trim 8 and
tt, one process each, run at one time:

| processes side by side | CPU time of one conversion |
|---|---|
| 1 | 2.9 s to 3.9 s |
| 4 | 4.4 s to 6.9 s |
| 8 | 6.2 s to 9.6 s |

With eight at once the machine converts about 1.05 times a second against 0.8
times with four, so the last four simulations buy 25% of wall time for about
50% more CPU time. `make test` used to run both configurations side by side,
each with one simulation a core, so up to 16 simulations shared 8 cores. The
configurations now run one after the other with at most four simulations at
once (SIM_JOBS in the Makefile, fewer on a machine with fewer cores).

The same measurement is not steady over a session: later on the same day, with
no other process of ours on the machine, one process alone took 13.4 s to
15.8 s a conversion, then 10.6 s and 4.9 s in two runs a minute apart, with
the same 405, 356 and 426 timepoints. The machine is a virtual one, and its
host's load shows in the CPU time of every run. A CPU sum of one CI run is
therefore a figure of that run, and the counts that do not move with the
host (conversions of a placement, timepoints of a conversion) are given
beside it here.

## Model bench placement

The model bench placed the transistors' transitions 1 to 7 from the model's
own transitions, moved by the mean error of those placed (spread 2 ps). The
model's code widths differ from the transistors' by a few ps, so each
prediction missed by about that much. Replayed on stepped records with the
transistors' transitions of the clean-clone run at commit 1e90c64 (transition 8
taken one LSB above transition 7), with the model's transitions of the same
run as the guess:

| corner | model's transitions, spread 2 ps (as run) | line through those placed, spread 2 ps | line, spread 4 ps |
|---|---|---|---|
| tt | 31 | 27 | 30 |
| ss | 41 | 34 | 34 |
| ff | 34 | 27 | 31 |

The bench now predicts from the line with a 2 ps spread. The replayed count
at tt matched the run (31 conversions).

## Clean-clone run at commit 1e90c64

With the grid split, the calibration that ends before the spare frame and the
configurations run one after the other with at most four simulations at once,
`.ci/run` on a clean clone with an empty HOME exited 0 in 82 min on 8 cores
(SIGNOFF OPEN on eistak, whose only open item is the inl row, and SIGNOFF PASS
on eistak_lines; faults 4 of 4 caught). `make test` took 15263 s of CPU
(15161 s user and 102 s system, 4.24 CPU-hours), against 20155 s at commit
b3d8eca. The runs' own logs hold 15123 s of it: convert 8980 s (23 runs, 34
to 51 conversions each), function 2084 s, model 1261 s, model fault 1312 s,
calibrate 506 s, codes and its faults 459 s, power 263 s, lines and its fault
257 s. The sum is still above the 4 CPU-hours of the plan (pending,
bench_cost). The model bench's placement from the line (Model bench
placement, above) came after this run.

## Model fault on the typical corner

The planted model fault (the hold-7 wire estimate) reran the model bench at
tt, ss and ff, because it named the model_agreement row, which holds at every
corner. That was 1312 s of the run at commit 1e90c64 for one fault. It now
names the project's row model_typical, the same figure and limit at tt only,
so it costs one model run. The clean run gets the row from the model run at tt
that model_agreement already needs, so no run is added. The fault was caught at
every corner in the run at commit 1e90c64 (23.2%, 52.1% and 15.0% against
10%), so nothing is lost by judging it at tt. On a patched copy, `signoff sim
signoff/eistak.toml model --corner tt` gave 22.2% (model 21.55 ps against
17.63 ps from the transistors at code 4) and missed both rows, in 416 s of
user CPU with three other simulations on the machine.

## Power bench vectors

The power deck kept every node of the circuit in memory, about 4700 vectors
over the whole calibration and the ten frames, because it had no save
statement. It now keeps the supply current, the supply and done, which are
all that its measures read. `signoff sim signoff/eistak.toml power --corner
tt` gave the same 7.9716 uW in 196 s of user CPU with three other simulations
on the machine, against 263 s in the run at commit 1e90c64.

## Clean-clone run at commit afbc9c2

With the model fault on the typical corner and the power bench's save list,
`.ci/run` on a clean clone with an empty HOME exited 0 in 53 min on 8 cores
(SIGNOFF OPEN on eistak, whose only open item is the inl row, and SIGNOFF PASS
on eistak_lines; faults 4 of 4 and 1 of 1 caught). One to three scratch
simulations of the stage cell, one thread each, ran on the machine beside it
for most of the run. `make test` took 11478 s of CPU (11405 s user and 73 s
system, 3.19 CPU-hours), within the 4 CPU-hours of the plan. The runs' own
logs hold 11263 s of it: convert 7256 s (23 runs, 251 s to 407 s each),
function 1552 s, model 877 s, model fault 386 s (one run at tt, against
1312 s at commit 1e90c64), calibrate 427 s, codes and its two faults 315 s,
power 214 s, lines and its fault 235 s. The model fault failed model_typical
with 22.2% against 10%.

The same benches took about a quarter less CPU each than at commit 1e90c64
(convert median 315 s against 395 s, function 513 s against 692 s), with no
change to their decks but the two above, so most of the drop is the machine:
the CPU time of one run moves with the load of the host (Simulations side by
side, above). The sum of a run is a figure of that run. At the CPU speed of the run at
commit 1e90c64, the two changes take 926 s (the model fault at tt alone) and
about 50 s (the power bench) off its 15263 s, which estimates about 14290 s,
within the plan's 14400 s by about 110 s: a slower host can still take the
sum over 4 CPU-hours.

## Clean-clone run at commit ff0f350

The resized stage (input nfet W=2.52, q pfet W=3.36, seven starving units,
keeper limiters L=8) and the second model fault came with this commit.
`.ci/run` on a clean clone with an empty HOME exited 0 in 60 min on 8 cores
(SIGNOFF OPEN on eistak, open on the inl row and the listed miss
hold7_wire_tenfold, and SIGNOFF PASS on eistak_lines). One to three scratch
simulations ran beside it for part of the run. `make test` took 13365 s of CPU
(13292 s user and 73 s system, 3.71 CPU-hours), within the 4 CPU-hours of the
plan. The runs' own logs hold 13009 s of it: convert 7839 s (22 runs with a
time, 309 s to 412 s each; sample 1 stopped after its calibration), function
1831 s, model 1094 s, the two model faults 720 s, calibrate 445 s, codes and
its two faults 411 s, power 248 s, lines and its fault 422 s.

Against the run at commit afbc9c2 the sum rose by 1887 s. The second model
fault is one more model run (401 s). The rest is the cell: each of the 24
stage cells of the array has three starving units more (seven in place of
four), so the extracted array holds 514 devices in place of 442. Side by side on the same machine, the lines bench took about
the same CPU per conversion on the two cells (2.35 s and 2.59 s, one run each
with other simulations beside them), so the per-run figures above carry the
load of the machine as much as the cell. The margin to the plan is 1035 s.


## Convert bench: low end

In the run at commit ff0f350, mismatch sample 1 at tt stopped after its
calibration: its transition 1 lies at -17.1 ps, below the convert bench's low
end of -10 ps, so the placement read code 1 at its low end and gave no
figures. A scratch run of the same sample with the low end at -60 ps
placed it (LSB 30.7 ps, offset -39.2 ps, INL 0.77 LSB). The low end is now
-40 ps, as in the lines bench, which costs about one conversion more in a
run, where transition 1 is bisected over a wider bracket.

## Clean-clone run at commit f1d0165

The bias buses over the rails, the 1.7 pF on the start bias, the 15 us reset
and the stop line's nine base units came with commit 357da95, and the layout
faults redrawn on the new buses and the convert bench's ends at -90 ps and
300 ps with commit f1d0165. `.ci/run` on a clean clone with an empty HOME
exited 0 in 65 min on 8 cores (SIGNOFF OPEN on eistak, open on the inl row
and the listed miss hold7_wire_tenfold, and SIGNOFF PASS on eistak_lines). A
clean-clone `make sim` ran beside it for 4 min. `make test` took 13944 s of
CPU (13854 s user and 91 s system, 3.87 CPU-hours), within the 4 CPU-hours of
the plan with 456 s to spare.

Against the run at commit 193daad the sum rose by 1780 s. Every bench that
starts from power-up now holds rst_n for 15 us in place of 1 us, which the
calibrate bench showed as 18 s of CPU a run (163 s against 145 s, one run
each at tt before the change of the stop line's base); convert, function,
calibrate, power and the main bench carry it. The three function runs took
535 s to 604 s each, against 1831 s for the three at commit ff0f350, and the
convert runs a median of 389 s. The first clean-clone run of the new bias
(commit 57ace86) took 12622 s, with both layout faults failing to apply and
so running no simulation. The margin is small, so the next change
that adds a bench must take CPU time out elsewhere, for example by starting
the converter benches from the operating point after a short power-up check.

## Reset from the operating point

Only the calibrate bench ramps the supply. The function, convert, power and
main benches hold it at DC and start from the operating point, where the start
bias has already settled, so their 15 us of reset is idle time. A scratch
change released rst_n 1 us after the start in those benches and kept the
power-up hold in the calibrate bench alone. At tt (extracted lines,
2026-12-25, one run each beside two other simulations) it saved nothing:

| run | reset 15 us (clean-clone run at commit f1d0165) | reset 1 us |
|---|---|---|
| convert, calibration by the FSM | 118 s | 116 s |
| convert, placement of 38 conversions | 235 s | 243 s |
| function, ngspice analysis | 577.7 s | 577.9 s |

The transitions, the trim and the function figures were the same. With the
bias at rest the solver crosses the idle reset in steps of the 10 ns maximum,
and that costs less than the scatter between runs. The 18 s that the calibrate bench showed came from the
supply ramp, which that bench keeps. The change was not kept.

One conversion of the convert bench costs 0.18 s for its operating point and
4.8 s for its 5.1 ns transient (377 time points, about 13 ms each, tt), so
the placement is bound by the edges themselves.

## Clean-clone run at commit b1a7cdc

The stop gate enabled from ca6 and the convert bench's low end back at
-40 ps came with commit b1a7cdc. `.ci/run` on a clean clone with an empty
HOME exited 0 in 61 min on 8 cores (SIGNOFF OPEN on eistak, open only on the
listed miss hold7_wire_tenfold, and SIGNOFF PASS on eistak_lines), with three
to seven other simulations beside it. `make test` took 13453 s of CPU (13381
s user and 72 s system, 3.74 CPU-hours), 947 s inside the 4 CPU-hours of the
plan. Against commit f1d0165 the convert runs fell to a median of 371 s (389
s), because every run now places sample 1 and no conversion is spent at
-90 ps, while the function runs rose to 682 s to 743 s (535 s to 604 s) on
the same frames, with more simulations beside them.

## Device bypass over many frames

Device bypass was judged on single conversions from the operating point
(Simulator options judged on the placement). Over the FSM's search and over
runs of frames it moves the slow bias nodes and with them the landing code
(failure note: Device bypass moved the calibration). The search of the
convert bench now runs with `option bypass=0` and its placement with bypass,
as judged, and the calibrate, function, power, codes and main decks set
`.option bypass=0`. Without bypass the calibrate bench took 202 s to 230 s of
ngspice analysis at tt, ss and ff against 145 s to 158 s with it in the
clean-clone run at commit b1a7cdc, about 40% more, and the convert bench's
search 135 s to 165 s against 89 s to 145 s. One function run at ss took
766 s against 743 s. All of these ran with other simulations beside them.

## Clean-clone run at commit 3e601f1

The search of the convert bench without bypass, and the calibrate, function,
power, codes and main decks without it, came with commit 3e601f1. `.ci/run`
on a clean clone with an empty HOME exited 0 in 66 min on 8 cores (SIGNOFF
OPEN on eistak, open only on the listed miss hold7_wire_tenfold, and SIGNOFF
PASS on eistak_lines). `make test` took 14322 s of CPU (14245 s user and 77 s
system, 3.98 CPU-hours), 78 s inside the 4 CPU-hours of the plan. Up to seven
other simulations ran beside it (the crossings' calibrate runs, the carry
deck and the stage bench of the datasheet's curves), so part of the rise of
869 s over commit b1a7cdc is load: the convert runs took 290 s to 494 s
(median 367 s), the calibrate runs 170 s to 202 s and the function runs
686 s to 795 s. The margin is too small for any new bench in CI. The next
cut should come from the convert bench, which is three fifths of the sum,
for example fewer conversions in the placement of each mismatch sample, with
a first guess taken from the nominal transitions.

## Main job without bypass

With device bypass off in its deck, `make sim` on a clean clone of commit
3e601f1 took 302 s from start to end on an idle machine (289 s of ngspice
analysis), over the 5 min of the plan. Without bypass the solver evaluates
every device at each 10 ns step of the 15 us reset, which bypass had skipped
while the bias was at rest, so the main bench, which starts from the
operating point with the start bias settled, now releases rst_n after 1 us.
A clean clone of commit 571cdba with that change took 262 s (251 s of analysis), read
trim 4 and every code. The CI benches kept the 15 us reset until the
landing bench came (Settled search and the landing bench, below).

## Settled search and the landing bench

The landing row added a bench of three runs to CI, each a calibration on the
convert deck and two held codes of three calibration frames. To pay for it,
every calibration now runs on 8 frames of 550 ns in place of 10 of 250 ns
(the convert and landing calibrations stop before the spare frame, 7 in
place of 9), and every converter bench that starts from the operating point
releases rst_n after 2 us in place of 15 us, since its start bias has settled
there and vbn2 is within 0.1 code of its value at 1000 within 0.9 us at every
corner (settle deck). The calibrate bench keeps the power-up ramp and the
15 us reset.

The host of this machine ran slower on 2026-12-26 than on 2026-12-25. On an
idle machine a clean clone of commit 272f00b took 498 s for `make sim` (262 s
when it was measured on 2026-12-25), and the benches whose work did not change
took 1.18 to 1.85 times their CPU time of the clean-clone run at commit
3e601f1 (codes 181 s against 154 s, lines 108 s to 140 s against 78 s to 89 s,
model 374 s to 399 s against 274 s to 315 s). The change was therefore
measured against commit 272f00b side by side, at the same time, one
simulation of each at tt:

| run | commit 272f00b | commit 81d646f |
|---|---|---|
| convert, calibration by the FSM | 202 s | 152 s |
| convert, placement (33 conversions each) | 288 s | 265 s |
| function, ngspice analysis | 1232 s | 1157 s |
| `make sim` on a clean clone, from start to end (commit b7070da in the right column, with the 1 us release of the main bench) | 498 s | 459 s |

The figures of both were the same (trim 4, LSB 25.216 ps, every code). The
clean-clone run of `.ci/run` at commit 81d646f took 20804 s of CPU for `make
test` (20737 s user and 67 s system, 5.78 CPU-hours) and 91 min on 8 cores
with nothing else on the machine, of which the landing bench took 216 s to
243 s a run. That is over the 4 CPU-hours of the plan on this host, and the
run at commit 3e601f1 took 3.98 CPU-hours on the faster host of the day
before. If the other benches changed as the convert and function benches did
side by side (0.85 and 0.94 of commit 272f00b), the work of `make test` is
about 0.9 times that of commit 3e601f1's run plus the landing bench's 700 s
on this host; that is an estimate, not a measurement. `make sim` on a clean
clone of commit 81d646f took 400 s alone on the idle machine (384 s of
analysis), over its 5 min. Both stay on the pending list until a run on
this host meets them.
