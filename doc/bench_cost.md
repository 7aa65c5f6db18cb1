# Bench cost

Almost all of the CPU time of the converter benches goes into the edges of
the conversions. One conversion from the operating point costs 0.18 s for its
operating point and 4.8 s for its 5.1 ns transient (377 time points, tt).
Times below are the user CPU of one run, ngspice's "Total analysis time" or a
command bench's own cpu_s, on a shared virtual machine, so a time compares
only with runs made beside it (Simulations side by side).

## Calibration and reset

The FSM skips the frame in progress at reset release and decides the top bit
on the first frame. For each later bit it discards one frame and decides on
the next. Its trim moves 110 ns to 150 ns into a frame, so on frames of
550 ns (clka high 50 ns) each bit is decided 950 ns to 990 ns after the move.
The search takes 7 frames, and the eighth is a spare. The FSM clock runs from
0.1 us before reset release until the spare frame has been sampled, and once
2 ns after power-up so that the co-simulated FSM evaluates its reset. The
timings live in eistak/stimulus.py.

Of the benches that calibrate, only the calibrate bench ramps the supply,
holds rst_n for 15 us and watches the stop-line bias up to the start of the
test frames. The others start from the operating point and release rst_n
after 2 us (Settled search and the landing bench). The convert and landing
benches end their calibration 10 ns before the spare frame rises. On the
earlier calibration of 10 frames at tt the spare frame held 697 of 7526
accepted timepoints, about 9% of the calibration in each convert run.

- Calibration on 18 frames from 0.2 us after power-up, flip-flops on therm: function bench 1646 s.
- Calibration on 10 frames of 250 ns with buf_2 on therm: function bench 1076 s (code faults 0, trim 6, staircase LSB 25.54 ps), but each bit was decided too early (failure note: The search decided on an unsettled stop bias).
- rst_n held for 15 us in every bench that starts from power-up (commit 357da95): 18 s of CPU a calibrate run (163 s against 145 s at tt).
- rst_n released 1 us after an operating-point start, with device bypass (2026-12-25, tt, extracted lines): no saving (function 577.9 s against 577.7 s), not kept.
- rst_n released 1 us after the start of the main bench alone, without device bypass: `make sim` on a clean clone of commit 571cdba 262 s (251 s of analysis).

## Therm load

therm is loaded by sky130_fd_sc_hd__buf_2 (A pin 1.727 fF in the kit's
Liberty at tt, 25 C, 1.8 V) in place of the D pin of sky130_fd_sc_hd__dfxtp_1
(1.678 fF) in the function, power, main and codes benches and the convert
deck. The calibrate bench keeps the real flip-flops.

## FSM clock as a digital source

The calibration clock is an XSPICE d_source that drives the FSM's clock input
directly, so its edges are no breakpoints of the analog solver. On the
calibrate deck at tt (extracted lines), an analog pulse source and ADC bridge
took 217.1 s, 16300 timepoints and 53321 Newton iterations at a 1 ns maximum
step, the d_source 147.7 s, 14011 and 47093, and the d_source at 10 ns
130.3 s, 10855 and 39875. Both clocks gave trim 8, done 2.141 us after
release and bias settling at 2.763 us, with vbn2 within 0.82 mV.

- Analog clock on the calibrate deck of that earlier time: 166 s against 147 s with the same figures, kept then.

## Maximum step in idle time

The step bench (benches/step.sp) sends seven frames at a held trim, three of
the calibration's shape and four of the test frames', and prints the largest
move of an edge of S1 to S8 and P1 to P9, and of a start stage against its
stop stage, against the 1 ns pass. A step is adopted only where both stay
within 0.5 ps and the calibrate bench keeps its trim, done time and a bias
within a quarter trim step (1 mV) of the 1 ns run.

| maximum step | edge moved | start against stop stage | CPU of the pass |
|---|---|---|---|
| 1 ns | (reference) | (reference) | 89.6 s |
| 5 ns | 0.135 ps | 0.247 ps | 83.2 s |
| 10 ns | 0.192 ps | 0.245 ps | 91.5 s |

(`signoff sim signoff/eistak.toml step --corner tt`, extracted lines, trim
8.) On the calibrate deck with the digital clock a 10 ns step gave the same
trim (8), done time (2.141 us) and bias settling (2.763 us), with vbn2 within
0.84 mV. The step is used in the function, calibrate, power, main and codes
benches and in the calibration of the convert and landing benches.

## Simulator options judged on the placement

An option is taken only where the placement shows that no transition moves
by more than its resolution. Each set below placed transitions 1 to 8 at
trim code 8 and tt on the extracted lines, without mismatch, on the convert
bench's deck, one run each beside four to eleven other simulations.

| options beside reltol=1e-4 trtol=1 | conversions | CPU time | transitions 1 to 8 (ps) |
|---|---|---|---|
| none | 40 | 400 s | 12.69 43.76 67.10 89.43 113.40 137.19 161.68 187.50 |
| bypass=1 | 40 | 307 s | 12.76 43.73 67.48 89.63 113.40 137.19 161.68 186.83 |
| klu | 40 | 481 s | 12.76 43.73 67.48 89.63 113.40 137.19 161.68 186.83 |
| method=gear | 40 | 522 s | 13.15 43.27 67.05 89.29 112.64 136.45 160.98 186.82 |

Bisected again to 0.1 ps, transitions 1 and 3 with bypass fell in the same
bracket as without it and transition 8 moved by one bracket, so bypass (about
23%) is set in both configurations. Over runs of frames it moves the slow
bias nodes and the landing code (failure note: Device bypass moved the
calibration), so every search, the landing bench's held frames and the
calibrate, function, power, codes and main decks run with bypass=0. Without
it the calibrate bench took 202 s to 230 s at tt, ss and ff, against 145 s
to 158 s with it in the clean-clone run at commit b1a7cdc.

With XSPICE code models in the circuit, ngspice takes the same steps at any
trtol, and longer ones only when the shell variable xtrtol is set. Three
conversions took 405, 356 and 426 timepoints at trtol=1 or trtol=7 and 187,
170 and 203 with `set xtrtol=7`. trtol stays at 1 and xtrtol is not set.

- reltol=1e-3 trtol=1 on the function bench: 528 s against 1076 s, code faults 2 (out of order at 65 ps and 155 ps, falling) and trim 7, not used.
- reltol=1e-3 trtol=7 on the function bench: 622 s, code faults 1 (out of order at 65 ps, falling) and trim 7, not used.
- Option check bench of fixed windows at trim code 6: its windows stopped holding the transitions, removed (failure note: The option check no longer sees its transitions).
- reltol=1e-3 trtol=7 on the option check bench: 256 s against 1230 s, codes scattered by up to 3 codes inside every window, not used.
- reltol=1e-3 trtol=1 on the option check bench: 259 s against 590 s, transition 1 left its window, not used.
- KLU on the option check bench: about 30% saved, but transition 4 moved by one step more than the 0.2 ps allowed, not used.
- KLU on the placement: no saving, because device evaluation dominates (131 s of load against 38 s of factor and 17 s of solve in a calibration run), not used.
- method=gear on the placement: slower, and transitions 6 and 7 moved by 0.7 ps, not used.
- trtol=2 and trtol=7 in one conversion without the FSM: the capture strobe moved by 2 ps and 12.5 ps, no placement run, not used.
- xtrtol=2 on the placement (0.2 ps brackets): transitions moved by up to 1.15 ps for 15% less CPU, not used.
- xtrtol=7 on the placement: transitions moved by up to 2.53 ps, not used.
- Device bypass on a short deck of six 12 ns frames (trim 6, idle machine): 33.4 s against 58.7 s, but a function run with it took 657 s for 69 frames, no faster per frame, not adopted then.

## Simulations side by side

A conversion of the convert deck at trim 8 and tt took 2.9 s to 3.9 s of CPU
alone, 4.4 s to 6.9 s with four processes side by side and 6.2 s to 9.6 s
with eight. Eight buy 25% of wall time for about 50% more CPU time, so `make
test` runs the configurations one after the other with at most four
simulations at once (SIM_JOBS in the Makefile). Later that day one process
alone took 13.4 s to 15.8 s a conversion, so a CPU sum is a figure of its run.

- Both configurations side by side, one simulation a core each: up to 16 simulations on 8 cores.

## Convert bench: placement

The convert bench (eistak/convert_bench.py) calibrates with the co-simulated
FSM in one ngspice session, then holds the landing code through a bench
switch, so every run keeps the mismatch draw of the calibration. Each
conversion is a run of its own from the operating point, the state at the
specified 1 MS/s, to 4.5 ns after clkb. The placement (eistak/placement.py)
converts -40 ps and 300 ps first, places transition 6 from a guess of -8 ps +
25 ps per code and predicts each next one from the line through those placed.
A bracket is split where it halves the chance of holding the transition
(Cauchy spread of 4 ps), on a 1 ps grid centred on the prediction, until it
is at most 1 ps wide, so every transition is known within 0.5 ps (0.02 LSB).

The same samples were placed both ways at tt on the extracted lines, by the
staircase of commit bcf2a2a (5 ps steps) and by the placement at commit
ce5e5ff with bypass:

| sample | method | transitions 1 to 8 (ps) | LSB (ps) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|
| no mismatch | staircase, 49 frames | 12.5 42.5 67.5 87.5 112.5 137.5 162.5 187.5 | 24.46 | 0.23 | 0.20 |
| no mismatch | placement, 38 conversions | 12.62 43.54 67.24 90.04 113.21 136.84 161.16 186.82 | 24.22 | 0.28 | 0.24 |
| sample 1 | staircase, 49 frames | 22.5 52.5 72.5 92.5 112.5 137.5 162.5 182.5 | 22.50 | 0.33 | 0.31 |
| sample 1 | placement, 41 conversions | 24.63 54.05 71.86 90.80 115.06 138.73 159.74 183.13 | 22.07 | 0.33 | 0.30 |
| sample 2 | staircase, 49 frames | 12.5 37.5 57.5 77.5 112.5 142.5 167.5 192.5 | 26.07 | 0.34 | 0.47 |
| sample 2 | placement, 44 conversions | 12.89 38.70 57.12 78.64 113.00 142.28 168.99 190.92 | 26.12 | 0.32 | 0.41 |

The two ways agree within 2.8 ps. The placement runs took 461 s to 662 s,
of which 174 s to 200 s was the calibration. On stepped records the 1 ps grid
with a 4 ps spread took 35, 38 and 40 conversions on the three records above,
against 39, 41 and 44 with a split anywhere and a 3 ps spread, and 41.6
against 46.1 on average over 200 drawn records.

- Convert staircase of 2 ps steps up to 260 ps (136 frames), at the first landing.
- Convert staircase of 4 ps steps (61 frames): convert runs of 23 to 26 CPU minutes in CI.
- Convert staircase of 5 ps steps from -10 ps to 230 ps (49 frames): 1291 s to 1325 s a run at commit bcf2a2a.
- Low end at -10 ps (up to commit cf9e41d): sample 1 at tt stopped in the run at commit ff0f350, its transition 1 at -17.1 ps.
- Ends at -90 ps and 300 ps (commit f1d0165): low end back at -40 ps at commit b1a7cdc, with the stop gate enabled from ca6.
- Prediction from the race margins of one conversion at 250 ps: predicted code widths fell from 28 ps to 21 ps along the line, 39 conversions against 40, dropped.
- Race margins 0.5 ps above each placed transition: no better a prediction than the line through those placed, not used.

## Lines bench

The lines bench (`python3 -m eistak.lines_bench`) runs the extracted lines
alone with their drivers and the bias currents of trim code 8, each
conversion a 5.7 ns transient of its own from the operating point. It
converts -40 ps and 280 ps first, places transitions 2 and 7 from a guess of
-13 ps + 25 ps per code and splits as the convert bench does. In the short
deck of the failure note Bias kick carried from frame to frame (trim 5, tt),
a code 8 left the start line 3 ps slower over stages 1 to 7 at a 100 ns
period, so the operating point leaves out about 0.4 ps a stage.

With the bench of commit ff1be4a (extracted array, low end at -10 ps, before
the grid split) the placement took 38, 40 and 40 conversions at tt, ss and
ff, with worst DNLs of 0.18, 0.35 and 0.05 LSB, in 67 s to 89 s of CPU, about
a fifth of the 4 ps staircase.

- Lines staircase of 3 ps steps (144 frames): worst DNL 0.07 LSB at tt, planted fault 5 to 6 LSB.
- Lines staircase of 6 ps steps from -10 ps to 420 ps (73 frames): 379 s at tt, worst DNL 0.17 LSB (extracted).
- Lines staircase of 4 ps steps (73 frames): 408 s to 439 s a run at commit 103aba1.
- Low end at -10 ps: transition 1 at ss lay at -4.7 ps, only 5 ps above it.

## Model bench placement

The model bench places the transistors' transitions 1 to 7 at the model's
landing code on the convert deck, from the model's offset and LSB, and
predicts each next transition from the line through those placed with a 2 ps
spread. Replayed on the transistors' transitions of the clean-clone run at
commit 1e90c64, with the model's transitions of that run as the guess:

| corner | model's transitions, spread 2 ps (as run) | line through those placed, spread 2 ps | line, spread 4 ps |
|---|---|---|---|
| tt | 31 | 27 | 30 |
| ss | 41 | 34 | 34 |
| ff | 34 | 27 | 31 |

- Prediction from the model's own transitions, moved by the mean error of those placed: 31, 41 and 34 conversions at commit 1e90c64.

## Function, codes, main and power benches

The function bench sends 44 test frames every 100 ns: 27 rising on a 10 ps
grid from -10 ps to 250 ps, 14 falling every 20 ps, then no stop edge, a
short pulse and a late stop. Side by side with 59 frames (analog clock, 1 ns
step) it took 936.9 s against 1416.2 s with the same rising staircase
(extracted lines). The codes bench holds the landing trim from DC sources and
sends a frame without a stop edge, one at -10 ps and one in the middle of
every code. The two circuit faults run it in place of the function bench
(code faults 1 and 6 at tt when they moved). `make sim` runs the
main bench, the function bench's calibration followed by the codes frames.
The model faults name the row model_typical at tt only, so each costs one
model run. The power deck saves only the supply current, the supply and done
(196 s against 263 s at commit 1e90c64, the same 7.9716 uW).

- Function staircases of 5 ps steps both ways (111 test frames): function runs of 27 to 29 CPU minutes in CI.
- Function staircases of 10 ps steps both ways (59 test frames): 657 s at tt (schematic, bypass on).
- Codes bench at the landing trims of the run at commit 103aba1 (8, 8 and 6): code faults 0 at tt, ss and ff in 143.0 s, 180.3 s and 161.9 s.
- `make sim` on a clean clone of commit 66d94e4 on an idle machine, with device bypass: 257.6 s from start to end (238.1 s of analysis).
- `make sim` on a clean clone of commit 3e601f1 without device bypass and with the 15 us reset: 302 s (289 s of analysis).
- Model fault at tt, ss and ff on model_agreement: 1312 s of the run at commit 1e90c64.

## Clean-clone runs

- Run of the previous landing (4 ps convert steps, 111 function frames): 6500 s of CI's 7200 s.
- Clean-clone run at commit 769f0c8: 73 minutes on 8 cores, function runs 1329 s to 1369 s.
- Clean-clone run at commit 103aba1 (extracted lines, 100 ns test frames): 89 minutes, 11.7 CPU-hours.
- Clean-clone run at commit b3d8eca (placement, bypass, digital clock, 10 ns step): 54 min, 20155 s (5.6 CPU-hours).
- Clean-clone run at commit 1e90c64 (grid split, at most four simulations): 82 min, 15263 s (4.24 CPU-hours).
- Clean-clone run at commit afbc9c2 (model fault at tt, power save list): 53 min, 11478 s (3.19 CPU-hours), most of the drop from the host.
- Clean-clone run at commit ff0f350 (resized stage, 514 devices in the array in place of 442): 60 min, 13365 s (3.71 CPU-hours).
- Clean-clone run at commit 57ace86: 12622 s, both layout faults failing to apply.
- Clean-clone run at commit f1d0165 (15 us reset): 65 min, 13944 s (3.87 CPU-hours).
- Clean-clone run at commit b1a7cdc: 61 min, 13453 s (3.74 CPU-hours), convert median 371 s.
- Clean-clone run at commit 3e601f1 (search and frames without bypass): 66 min, 14322 s (3.98 CPU-hours), convert median 367 s.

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
on this host. That is an estimate, not a measurement. `make sim` on a clean
clone of commit 81d646f took 400 s alone on the idle machine (384 s of
analysis), over its 5 min. Both stay on the pending list until a run on
this host meets them.
