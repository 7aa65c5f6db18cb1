# Design notes

## Delay latch

Both lines use one cell, tdc_latch_n. Its internal node qb is reset high by a
pfet while the input is low. When the input rises, qb is pulled down through
the input device (W=2.52 L=0.15), the enable device and a starving nfet of
seven W=0.5 L=1 units at the rail.
Two inverters follow: q feeds the next stage and the hold latch, and qn closes
the partner stage of the other line. A weak keeper on qb resolves a stage that
the stop edge cut short, so that no node stays between the rails for the rest
of the frame. Its pfet leg is limited by a W=0.42 L=8 device, so that it passes
at most 2.6% of the pull-down at the trip point (Keeper against the pull-down).
The input nfet and the q pfet (W=3.36 L=0.15) are three and four times the
area of the first cell, because they slice slow edges and set most of the
stage-pair mismatch (Device contributions to the stage-pair mismatch). Their
larger capacitance is paid back by a starving device of seven diode units in
place of four, which keeps the LSB near 25 ps at trim code 8 at tt.

The stage delay is close to t0 + K/I, where I is the diode current of the bias
that starves it. Because the start line and the stop line share the cell, t0
cancels and LSB = K (1/I1 - 1/I2). On the extracted lines of the resized
stage the model bench at tt fits K = 26.1 ps uA and t0 = 126 ps (tau1 = 178
ps at I1 = 0.50 uA, tau2 = 152 ps at code 8; clean-clone run at commit
ff0f350). The first stage cell gave K = 25.2 ps uA and t0 = 190 ps (tau1 =
239 ps, tau2 = 215 ps). The schematic with estimated wire loads gave K near 17 ps
uA (tau1 = 179 ps at 0.36 uA).

Stop stage k closes start stage k through its qn, two inverters after its own
qb switched. Two inverters ahead of the start line stand in for that path, and
the first of them is drawn at L=0.2 to put the offset near zero. On the resized stage its nfet XMNC1 is W=1.26 (a 12 mV threshold sigma in place of 39 mV) and the second pfet XMPC2 W=1.32, which puts the offset of the lines alone at -14 ps at tt, near the -12 ps of the first cell. A front pair
S0 and P0, closed like every other pair but never read, gives stage 1 the same
neighbours as the rest.

## Bias and trim

tdc_dac mirrors the 1 uA reference through cascoded pfet units of W=1 L=8.
Eighteen units share the reference, so each unit carries 55.6 nA. The start
line gets 9 units (0.50 uA). The stop line gets a base of 9 units (0.50 uA)
and a 4-bit binary trim of 444, 222, 111 and 56 nA, so the sixteen codes span
0.50 uA to 1.33 uA and a higher code gives a larger LSB. A cleared bit is
steered to ground, so every source stays settled. The currents feed diodes of
twenty series nfet units (W=0.5 L=1) that sit in the array beside the stages,
and each starving device is seven such units wide, drawn and simulated as seven
devices. The bias buses run over the vss rails, and vbn1 carries 1.7 pF of
MOS decoupling in tdc_dac, which hold the kick of a conversion (note Bias kick
in one conversion, Bias network). The stop line's base was ten units until the
decoupling removed the kick, which had sped the start line.

The reference was shared by 25 units (40 nA each, 0.36 uA on the start line)
while the lines were simulated from the schematic with estimated wire loads.
The drawn lines are slower: at the old code-8 currents the extracted array
gave an LSB of 40.9 ps against 24.3 ps on the schematic (lines bench, tt).
With every current 25/18 = 1.39 times higher, the extracted array gives
26.0 ps, 26.9 ps and 28.4 ps at code 8 at tt, ss and ff (`signoff sim
signoff/eistak_lines.toml lines --corner tt,ss,ff`, 2026-12-24), close to the
schematic's figure, so the trim lands near where it did on the schematic.
The DAC bench gave a full scale of 1.39 uA at every corner with the ten base
units of that time, with steps of 55.1 nA to 55.6 nA (`signoff sim signoff/eistak.toml dac --corner tt,ss,ff`).

The trim range was widened from 0.52 to 0.82 uA (in the 40 nA units), because
at the crossings of the supply and temperature ranges the stop-line current
that gives 25 ps ran from about 0.52 uA (ff, 1.9 V, -20 C) to about 0.90 uA
(ss, 1.9 V, 85 C) in the block sweep of the schematic cell
(benches/sweep/cell_sweep.py, `trim '{}' 0.36`). The code-0 current is 56% of
the code-8 current, which is below the 75% floor of the plan. It still
exceeds the start-line current, so the stop line is never the slower one.

## Drawn lines in the converter

Every converter bench simulates the extraction of the drawn array
(build/gds/tdc_lines.gds, capacitance only, as `signoff run` extracts it) with
the edge detector, the hold latches and the DAC from their schematics. The
array's own wire-load estimates are gone from cells/tdc_lines.spice. Three
things had to move with it:

- The currents. The array is slower than its schematic (tau1 = 239 ps at
  0.50 uA against 179 ps at 0.36 uA), so every DAC current is 1.39 times
  higher (Bias and trim above).
- The offset. The delay match drives 5.6 fF of wire on start_d, against the
  0.5 fF estimate, which put the start path behind. With the old edge
  detector the converter's offset was +20 ps at tt and +34 ps at ss, and the
  calibrated LSB was 20.0 ps and 16.1 ps (convert bench, trims 5 and 4). The
  edge detector's start output pfet is now the wider one (3.36 um against
  2.0 um on stop), which gives offsets of -9 ps, -15 ps and -5 ps. A short
  deck of one frame with the converter at a fixed trim, taking the time from
  clka to S0 and from clkb to P0 for each width, chose the sizes, and the
  convert bench confirmed them.
- The frame period. Each stage that fires kicks its line's bias, and the
  drawn bias nets recover in about 100 ns. At the old 12 ns frames the
  falling staircase read transitions 6 to 8 about 20 ps later than the rising
  one, so the test frames now come every 100 ns
  (failure note: Bias kick carried from frame to frame).

From the clean-clone run of `.ci/run` at commit 103aba1 (2026-12-24), which
gave the same figures as the runs of `signoff sim` that chose the sizes,
extracted lines:

| figure | tt | ss | ff |
|---|---|---|---|
| landing code (convert bench) | 8 | 8 | 6 |
| LSB | 24.46 ps | 25.54 ps | 23.39 ps |
| offset | -8.9 ps | -14.6 ps | -4.6 ps |
| worst DNL | 0.23 LSB | 0.57 LSB | 0.15 LSB |
| function faults | 0 | 0 | 0 |
| power | 7.97 uW | | |
| calibration, reset release to settled bias | 2.76 us | 2.76 us | 2.77 us |

The worst DNL at ss is that of code 1, whose transitions fall at 2.5 ps and
42.5 ps on the 5 ps staircase. A transition is only placed within 2.5 ps, so
the width of one code is known to 0.2 LSB. The settling time is set by the
bias recovering from the kick of the last (spare) calibration frame, 0.62 us
after done rose.

## Corners and mismatch

The stage delay is not t0 + K/I with a t0 that cancels. The input and enable
devices, the charge that qb shares with the stack when the input rises, and
the keeper all set part of each edge, and their share moves with process,
supply and temperature. At fixed currents the LSB therefore spreads about 2 to
3 times over the crossings, and the starved part of a stage is 0.2 (ss, 1.7 V,
85 C) to 0.5 (ff, 1.9 V, -20 C) of its delay. The architecture (Budgets) no
longer gives the starved share a budget of its own. It asked for half, so that
the LSB would track over PVT, and the trim-range budget (landing codes 2 to 13
at every crossing and in every mismatch sample) now carries that purpose.
The failure note A strongly starved cell gains corner spread and loses matching keeps the sweep of cell sizes that was
run to raise the share, and why none was taken.

The pair bench (benches/pairs.sp) holds the trim near the landing code and
lets both edges pass every stage, so each pair's tau1 - tau2 is its own LSB.
Over 20 mismatch samples at tt (`signoff sim signoff/eistak.toml pairs --corner
tt --samples 20`, schematic) the LSB of one pair has a sigma of 4.6 ps (pair 1),
5.2 ps (pair 4) and 5.8 ps (pair 8), and the spread of the eight pair LSBs
within one sample is 2.7 to 7.0 ps. That is about twice the 2.5 ps of the
mismatch budget, and it is what bows the INL of the worst samples. On the kept
cell with the extracted lines the same bench gives 3.6 ps to 4.9 ps (note
Device contributions to the stage-pair mismatch, Mismatch samples of the
pairs). The block
sweep puts the sigma of one free-running stage at 7.0 ps at tt (`mismatch '{}'
0.36`), with the starving device, the input and enable devices and the output
inverter all at or near minimum area.

`make crossings` runs the stage, calibrate and landing benches at each
process corner at every combination of 1.7 V, 1.9 V, -20 C and 85 C, and with
the passives against the transistors (Crossings of the specified ranges, one
run each). On the extracted lines, with the decoupled start bias, nine base
units on the stop line, the stop gate enabled from ca6, the search without
device bypass and each bit decided at least 900 ns after its trim move
(2026-12-26, commit e02e65b), the FSM lands on codes 2 (ff, -20 C, and tt,
1.9 V, -20 C) to 11 (ss, 85 C, either supply), inside the 2 to 13 of the
plan, and the bias settles 3.95 us to 4.22 us after reset release. The
landing bench lands on the same code at every place, on the settled frames.
The stage bench alone puts 25 ps at codes 3.0 to 10.7. The search that
decided each bit 310 ns after its move had landed on codes 2 to 12
(2026-12-25), the first stage cell on codes 4 to 12 (2026-12-24), and on the
schematic lines the codes ran from 2 to 10. The passives have no effect on the
converter, which holds no resistor or capacitor device of the kit (the start
bias decoupling is an nfet).

### Offset and transition 1

Calibration puts transition 6 at or below 150 ps, within one trim step, so
a sample's LSB is about (t6 - o)/6 for an offset o, and transition 1 lies near
t6/6 + 5o/6. It follows the offset at 5/6 ps a ps. One trim code moves
transition 6 by about 25 ps at tt (6 times about 4 ps of LSB), so t6 spreads
over that step, and its mean lies about half a step below 150 ps.

A transition 1 below zero must still be placed and read. Until the stop gate
was enabled from ca6, a clkb that led clka set the stop from ca8, as the start
is set, which read as an interval near zero, so sample 1 read code 1 from
-90 ps up and gave no INL. With the enable from ca6 (Edge detector and
capture) and the search without device bypass on a settled stop bias, the 20
samples at tt give (convert bench, extracted lines, clean-clone run at commit
81d646f):

| figure over the 20 samples | value |
|---|---|
| worst INL | 0.61 LSB (sample 5), median 0.28 LSB |
| transition 1 | -13.8 ps (sample 1) to 15.3 ps, mean 7.7 ps, sigma 6.1 ps |
| transition 6 | 125 ps to 146 ps, mean 138 ps |
| offset | -43.9 ps (sample 1) to -3.7 ps, mean -15.9 ps, sigma 8.6 ps (5.7 ps without sample 1) |
| calibrated LSB | 22.1 ps (sample 17) to 30.6 ps (sample 1), mean 25.8 ps, 1 of 20 outside 25 +- 3 ps |
| trim | 3 to 6 |

Sample 17 lands one code low (Calibration, below), which puts its LSB at
22.1 ps. Before each bit waited for vbn2, the same samples gave a worst INL
of 0.75 LSB and 4 of 20 LSBs outside 25 +- 3 ps (commit 3e601f1).

Sample 1 is the outlier in offset. Its codes 2 and 3 are both 37 ps wide,
which pulls its fitted offset to -44 ps and, through the calibration, its LSB
to 31 ps.

The offset of a sample is the intercept of the line through transitions 1 to
7. Each pair's LSB error enters every transition after it, and the intercept
of a least-squares line through such a random walk has a sigma of 1.31 times
the pair sigma. Pair 0, which both edges pass before stage 1, adds its own
error in full, and the edge detector about 1.6 ps (edge bench, schematic).
The offset sigma is therefore about 1.65 times the pair sigma, or 7.3 ps at
the 4.4 ps of the pairs bench. The plan's 6 ps needs a pair sigma of 3.5 ps,
and the calibrated LSB of every sample within 25 +- 3 ps needs less still,
because the trim step of about 4 ps of LSB takes most of that band on its own.

A higher offset raises transition 1 and lowers the LSB by a sixth as much.
Two scratch runs at tt, before the stop gate's change (convert bench, nominal,
extracted lines, 2026-12-25), narrowed the start output pfet XMPSO of tdc_edge
from 3.36 um:

| XMPSO | offset | trim | LSB | transition 1 | DNL |
|---|---|---|---|---|---|
| 3.36 um (kept) | -11.1 ps | 5 | 27.75 ps | 13.9 ps | 0.176 LSB |
| 2.52 um | -9.4 ps | 3 | 21.92 ps | 7.7 ps | 0.368 LSB |
| 2.0 um | -1.9 ps | 3 | 21.72 ps | 15.5 ps | 0.333 LSB |

Both landed two trim codes lower, because the search lands within one code
(about 4 ps of LSB) below the 5/6 transition at 150 ps. Transition 1 hardly
moved, and the LSB fell to 21.7 ps, near the lower end of the lsb row, so
neither width was kept.

## Edge detector and capture

clka and clkb pass through identical eight-inverter chains into two OAI21 set
latches, cleared while clka is low. The stop latch is set by clkb while clka is
high and holds until clka falls, so a short clkb pulse converts and a clkb that
is already high counts as zero. Both latches fire from their bottom input.

Start and stop must leave the block with the same delay, because any skew
between them is an offset, and calibration turns an offset o into an LSB error
of -o/6. The architecture allows 5 ps of systematic skew at every corner, and
we aim at a skew sigma of 3 ps or less from tdc_edge alone under mismatch.
With minimum inverters the skew sigma was 10.5 ps, most of it from the
minimum nfets of the odd stages (4 ps sigma a stage). Only the rising clock
edge is timed, so every chain inverter is now skewed toward it, with a wide
nfet in the odd stages and a wide pfet in the even ones, and the set gates get
wider stack nfets. The falling edge, which only clears the latches, is left
slow. With equal output inverters the start path still ran 12 ps ahead, 7 ps
of it in the set gate, whose top input rises only two inverters before it
fires. The start output pfet is therefore narrower than the stop one, and this
trim tracks the corners because the skew it cancels scales with the path
delay. The arming inverters are skewed the same way so that en_stop still
rises ahead of the faster chain.

| devices (W in um, L=0.15) | before | after |
|---|---|---|
| chain stages 1, 3, 5, 7 (nfet, pfet) | 0.42, 0.84 | 1.68, 0.42 |
| chain stages 2, 4, 6, 8 (nfet, pfet) | 0.42, 0.84 | 0.42, 2.52 |
| set gate stack nfets (top and bottom input) | 0.84 | 2.52 |
| set gate pfets and feedback devices | 0.84 | 0.84 |
| stop output inverter (nfet, pfet) | 0.42, 0.84 | 0.42, 3.36 |
| start output inverter (nfet, pfet) | 0.42, 0.84 | 0.42, 1.50 |
| arming, first inverter on ca4 and its dummy on cb4 (nfet, pfet) | 0.42, 0.84 | 0.84, 0.42 |
| arming, second inverter (nfet, pfet) | 0.42, 0.84 | 0.42, 1.68 |

The edge testbench drives tdc_edge alone, from 50 ps edges through 500 ohm
and 5 fF, with the loads that it drives in the converter: the delay-match
inverter on start, the first stop stage P0 on stop and en_stop, eight hold
latches and the 15 fF wire on strobe. P0 drives p9, so the strobe is also
timed from a stage's edge. Delays are taken at half supply from the clock pin
to the output, start and stop in frames 2 ns apart. The energy is the
charge drawn by the block's own supply over one frame with a stop edge, which
includes the charging of its loads. All figures are from the schematic with
estimated wire loads, from `signoff sim signoff/eistak.toml edge --corner
tt,ss,ff` and the same command at tt with `--samples 20`.

| figure | before | after |
|---|---|---|
| skew (stop delay minus start delay), tt | 9.5 ps | 1.7 ps |
| skew, ss | 13.1 ps | 1.4 ps |
| skew, ff | 7.1 ps | 0.7 ps |
| skew mean over 20 mismatch samples, tt | 15.3 ps | 2.6 ps |
| skew sigma over 20 mismatch samples, tt | 10.5 ps | 1.6 ps |
| clka to start, tt | 430 ps | 223 ps |
| energy a conversion, tt | 0.54 pJ | 0.75 pJ |
| en_stop margin over the earliest stop edge, tt (ff) | 196 ps (156 ps) | 91 ps (77 ps) |
| clka falling to strobe, tt | 261 ps | 374 ps |
| strobe ahead of the start clear, tt (worst sample) | 77 ps (61 ps) | 361 ps (335 ps) |
| p9 to strobe, tt | 303 ps | 303 ps |

The added 0.21 pJ a conversion is 0.21 uW at 1 MS/s.

With the drawn lines in the converter, the output pfets were sized again
against the converter's offset rather than the skew at the block's pins: the
start output pfet is now 3.36 um and the stop output pfet 2.0 um (Drawn lines
in the converter). The table above and the skew figures are those of the edge
bench with the schematic lines, before that change, and the edge bench has
not been run since.

Both set gates are now enabled and cleared from ca6, two inverters ahead of
the inputs that fire them. The stop gate first took its enable from ca8, the
tap that fires the start gate, so at small intervals cb8 fired it while that
device was still turning on. The stop then left late, transition 1 came 2 ps
(ff) to 10 ps (ss) early, and code 1 was the widest code at every corner
(failure note: Code 1 was wide where clkb closely follows clka). From ca6 the
DNL fell to 0.102, 0.170 and 0.069 LSB at tt, ss and ff with the same trim
codes (convert bench, extracted lines, clean-clone run at commit b1a7cdc,
search with device bypass), and it is 0.151, 0.170 and 0.122 LSB at the
settled landing without bypass (commit 81d646f). A clkb that leads clka now
sets the stop when ca6 rises, two inverters ahead of the start, so an
interval below transition 1 reads 0 even where transition 1 lies below zero
(mismatch sample 1 at tt read 0 at -90 ps and at -8.6 ps, and 1 at -7.6 ps,
so its transition 1 lies at -8.1 ps), and such a transition can be placed.
cb6 carries a second dummy set-gate load in place of the one on cb8.

### Load pair and capture

A load pair S9/P9 follows stage 8. S9 is never read, and P9 starts the
capture strobe, so P8 drives a stage input and a hold-latch stand-in like every
other stop stage. The stage bench at tt (`signoff sim signoff/eistak.toml stage
--corner tt`, schematic) gives tau1 = 180.06 ps over stages 1 to 7 and
180.16 ps for stage 8, and tau2 = 151.04 ps and 151.03 ps, at code 8.

The capture bench holds the trim near each corner's landing code (6 at tt and
ss, 3 at ff) and steps the interval by 2 ps across transitions 5 to 8. It
prints the widths of codes 5 to 7, how far code 7 lies from the mean of codes
5 and 6, and the time from S8 rising to the strobe in the first frame that
reads 8. It also records each start stage's delay against the time from its
input rising to its partner's qn falling, which is the soft-close curve that
the model takes (the model bench measures it again in its own deck).

| figure (schematic, capture bench) | tt | ss | ff |
|---|---|---|---|
| trim code | 6 | 6 | 3 |
| width of codes 5, 6, 7 | 0.975, 0.975, 1.05 LSB | 1.026, 0.947, 1.026 LSB | 0.973, 0.973, 1.054 LSB |
| code 7 from the mean of codes 5 and 6 | 0.075 LSB | 0.039 LSB | 0.081 LSB |
| strobe after S8, just above transition 8 | 223 ps | 263 ps | 224 ps |
| free stage delay (the ten widest margins) | 179 ps | 219 ps | 162 ps |
| margin below which the delay is 10% over free | 128 ps | 164 ps | 112 ps |

The ff column comes from a later run at code 3 (`signoff sim
signoff/eistak.toml capture --corner ff`, 781 s of CPU), after the bench's time
limit was raised to 60 min. An earlier run at code 4 never reached code 8 below
218 ps. Code 7 lies within 0.1 LSB of codes 5 and 6, and the strobe samples at
least 100 ps after S8, at every corner.

At tt a stage closed 100 ps to 110 ps after its input takes 341 ps on average,
one closed 110 ps to 120 ps after takes 236 ps, and beyond about 140 ps the stage
runs free. A start stage passes at all only if its partner's qn falls more
than about 100 ps after its input, since qb must first cross the trip point of
the output inverter.

With the new block the function testbench at tt still reads every code in
order, but calibration lands on trim 4 instead of 6 and the 5 ps staircase
gives an LSB of 23.9 ps instead of 25.0 ps, so the converter's offset has moved
by about +6 ps. Start and stop now leave the block with sharper edges than a
stage output (the output pfets are wider than a stage's), which we expect
speeds P0 more than the delay-match inverter. The delay-match inverter of
tdc_lines must take this back, and the offset over the corners is still to be
measured on the convert testbench.

The capture strobe rises when the stop edge leaves P8 (through four inverters)
or when clka falls, whichever is first. The clka tap of the strobe is four
inverters ahead of the first line clear. tdc_hold is a C2MOS master-slave latch
that samples on the strobe and holds therm until the next one.

## Calibration

tdc_cal holds trim at 1000 in reset and decides the top bit on the first
whole frame after release. A count of six or more ones keeps the trial bit.
Every later trial moves vbn2 by four, two or one code, and vbn2 settles with
a time constant of 200 ns to 310 ns over the crossings, with a slower tail
after some moves. tdc_cal therefore counts SETTLE_CYCLES = 47 clk cycles
from each trim move, and a frame whose clka rise is registered before the
count has run out is read but decides nothing. At 50 MHz every bit after the
first is decided at least 900 ns after its move. In the datasheet's frames
(550 ns apart, clka high 50 ns) the trim moves 110 ns to 150 ns into a frame,
so one frame is discarded and the next decides 950 ns to 990 ns after the
move. The search takes seven frames, done rises 3.54 us after release, and
the trim is frozen until the next reset.

The settle deck (benches/settle.sp, `make design`) steps the trim through
every trial move of the search and the two reset moves to 1000 (from 0 and
from 15), each held for 2 us with both clocks low, and reads vbn2 against its
value at the end of each hold. The residual is given in codes 900 ns after
the move, worst over the trial moves of each size:

| place | 4-code move | 2-code move | 1-code move | reset to 1000 within 0.1 code | slowest time constant |
|---|---|---|---|---|---|
| tt | 0.043 | 0.030 | 0.018 | 0.83 us | 240 ns |
| ss | 0.032 | 0.022 | 0.014 | 0.78 us | 226 ns |
| ff | 0.059 | 0.039 | 0.024 | 0.89 us | 256 ns |
| ss, 85 C, 1.7 V | 0.147 | 0.092 | 0.056 | 1.17 us | 312 ns |
| other eleven crossings, worst | 0.096 | 0.060 | 0.037 | 1.03 us | 287 ns |

(`signoff sim design/eistak_design.toml settle --corner tt,ss,ff`, and
`--at vdd=1.7,1.9 --at temp=-20,85` for the crossings, extracted lines,
2026-12-26.)

The worst place is ss, 85 C, 1.7 V, where the four-code move to 12 leaves
0.15 code at 900 ns and about 0.12 code at the 950 ns to 990 ns of the
datasheet's frames. The top bit relies on reset having held the trim at
1000, which after a move from 0 or 15 takes up to 1.17 us to come within
0.1 code, so a later calibration needs rst_n low for at least 1.2 us.

The landing bench checks the search against settled frames. It calibrates on
the convert bench's circuit, then holds the landing code and the code above
it, each from its own operating point, for three calibration frames and reads
the last. The landing must read six or more ones and the code above five or
fewer (landing row at tt, ss and ff). `make crossings` runs it at every
crossing (Crossings of the specified ranges) and `make landing` over the 20
mismatch samples of the inl row (Landing over the mismatch samples).

At commit e02e65b (2026-12-26, extracted lines) the landing row reads code 4
with 6 and 5 ones at tt, ss and ff, and 19 of the 20 samples land on the
settled frames, on codes 3 to 6. Sample 17 lands on code 3, where settled
frames read 7 ones. Its code 4 reads 5 ones in the first held frame, from a
bias at rest, and 6 in the next two, so its 5/6 transition at code 4 lies
within 0.3 mV of vbn2 (0.015 code) of 150 ps. The frame that decided bit 2
at code 4 saw vbn2 0.66 mV (0.035 code) above its settled value and read 5.
Settling to 0.015 code would take about 1.2 us at tt, a third frame for
every bit and 5.2 us of calibration, which is over the 5 us of the
specification, so the miss is kept on the pending list.

## Model

The converter model (eistak/model.py) runs the race of one conversion stage
by stage. A stage's delay is

    tau = t0 + K / I

where I1 and I2 are the currents that the model bench's own DAC deck measures
at the same corner, I1 once and I2 at every trim code. A slip in the DAC's
weights therefore moves the model and the transistors alike. One t0 and one K
fitted over both lines miss the measured tau2 by up to 1.0 ps at tt and 1.8 ps at ff, because tau2
does not follow 1/I exactly over the sixteen codes. The model therefore takes
tau1 as measured, and tau2 from t0 + K / I2 through the two measured codes on
either side of the code it needs.

The margin of start stage k is the time from S(k-1) rising to the fall of qn
of its partner Pk. The stage passes the
edge only if that margin is at least the soft-close threshold, and it then
takes tau1 plus the soft-close excess at that margin. The code is the number
of stages S1 to S8 that pass. S0 takes its own free delay, because the delay
match drives it with a sharper edge than a stage gives.

The trim search is the FSM's rule. It starts from 1000, tries each bit MSB
first at 150 ps, and keeps the bit when six or more stages pass. The transfer
curve at the landing code is swept from -10 ps to 260 ps in 0.25 ps steps,
and eistak.measure gives its LSB, DNL, INL and offset. The residual trim error
is the LSB at the landing code less 25 ps. A mismatch sample adds a seeded
Gaussian draw to each start stage, with the 5.2 ps sigma of one pair's LSB
from the pair bench at tt (Corners and mismatch above). The nominal figures
carry no draw.

### Parameters

The model bench (`signoff sim signoff/eistak.toml model --corner tt`) runs
its own decks in sequence, one thread each, through the corner's header and
netlist, and fits every parameter at that corner.

| parameter | deck | how it is taken |
|---|---|---|
| I1, I2 at codes 0 to 15 | DAC | tdc_dac into the diodes of the idle lines (as in the DAC bench), one operating point a code. A code that is missing, repeated or not a positive finite number fails the bench |
| tau1, tau2 | stage | over stages 1 to 7 with both edges free, at codes 0, 3, 8 and 15 (the landing codes are 8 and 9 on the extracted lines). t0 and K of the whole fit are printed, with its worst residual |
| threshold, excess | soft close | eight frames at the code whose LSB is nearest 25 ps, Δt from 130 ps in steps of an eighth of that LSB, so that about five stages pass in each frame. A passed stage gives (margin, delay), and the threshold lies between the widest cut margin and the narrowest passed one |
| clka to S0 input, clkb to P0 output, P q to qn | soft close | mean over the frames, with the fitted tau2 taken off the P0 output |
| S0 free delay | soft close | mean over the frames |
| stage noise, edge window | noise, stage | see below |

The excess is taken over the deck's own free delay (the ten widest margins),
because those margins come from S1, which runs about 2 ps faster than the
stage bench's tau1 after S0's sharp edge.

The bench then runs tdc_top on transistors at the model's landing code, with
fixed trim and no FSM, over 24 frames of 100 ns from 1.2 LSB below the model's
transition 1 to 0.6 LSB above its transition 7. The least-squares LSB of
transitions 1 to 7 is the transistor LSB, and lsb_error_pct is
|model LSB - transistor LSB| / transistor LSB in percent.

### Jitter estimate

The jitter is an ESTIMATE, and the bench prints it as one. ngspice has no
periodic noise analysis and its devices are silent in a transient, so every
part is taken from .noise at a fixed operating point that stands for one
moment of the edge, over 1 MHz (the conversion rate) to 100 GHz. Each part
is a noise at the node that slices or sets part of the edge, averaged over
the time that edge takes there, divided by the slew of that node.

The noise deck holds one start stage and one stop stage (tdc_latch_n driving
a second one) on ideal copies of vbn1 and vbn2, so their own parts carry no
bias noise. Each copy takes the value that the DAC and the diodes of the idle
lines give at the landing code. For each stage:

| part | operating point | noise | divided by |
|---|---|---|---|
| discharge of qb | input and enable high, qb held by a probe source at the trip point of the q inverter | current into qb (stack MN1 to MN3 and the keeper), as a charge over the time qb takes from the supply to the trip point | the stage current, so the capacitance of qb cancels |
| q inverter | the same | voltage at q (MP2, MN4), averaged over the time q takes for half the supply | the slew of q |
| input slicing | qb held at half the supply, the input where the stack passes half its full current | referred to the input (mostly MN1, which slices the edge of the stage before), averaged over the same time | the slew of q |

The three parts of a stage add in power, and so do the stages, nine of each
line (the front pair and stages 1 to 8). The stop stage that closes the
deciding start stage adds its qn inverter once, taken equal to its q inverter
because the two have the same sizes.

vbn1 and vbn2 are shared by every stage of a line, so their noise adds in
amplitude. .noise on the DAC and the diodes gives the noise of each bias,
averaged over the nine stage delays that an edge takes to cross the line. A
stage's sensitivity to its bias is -(K / I) times the gm/I of the stage
current to vbn, with K from the fit and gm/I from two operating points of the
stage 1 mV apart on its bias. The line's part is nine times the stage's. The
two lines add in power, which ignores the part of the noise that vbn1 and
vbn2 share through the DAC's reference and that would cancel in the interval.

Note these limits of the estimate:
- every operating point is static, whereas the edge sweeps each node
- the q inverter is held at its trip point, where its gain is highest, so
  its part is high where the pole at q is slower than the edge
- MN1 is counted both as a switch in the stack and as the slicer of the input

The slews of qb and q come from stage 4 of each line in the stage deck, on the
extracted lines, interpolated to the landing code. The noise deck's two
stages are tdc_latch_n from its schematic (with its estimated wire loads),
because qb is held by the probe source and the slews are taken from the
extracted lines.

The noise deck uses the SPARSE solver (the bench fails if KLU appears). The
bench also fails if the netlist holds a resistor, because it does not check
that a resistor's model makes noise. No cell holds one today.

### Figures

Extracted lines, with the edge detector, the hold latches and the DAC from
their schematics, model bench, from `signoff sim signoff/eistak.toml model
--corner tt` (and ss, ff, each with its own `--out`), 2026-12-24. The tt and
ss runs are of commit 8c05751 and the ff run of commit 8a1ae4a, which differ
only in how the noise decks are split.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lsb_error_pct | 5.16% | 2.31% | 8.06% | 10% |
| jitter_lsb (estimate) | 0.127 LSB | 0.124 LSB | 0.119 LSB | 0.3 LSB at ss |
| jitter (estimate) | 3.16 ps | 3.14 ps | 2.95 ps | |
| random part of the jitter | 3.15 ps | 3.13 ps | 2.94 ps | |
| bias part of the jitter, coherent | 0.28 ps | 0.29 ps | 0.28 ps | |
| start stage: discharge, q inverter, input slicing | 0.52, 0.58, 0.23 ps | 0.34, 0.67, 0.19 ps | 0.64, 0.43, 0.26 ps | |
| stop stage: discharge, q inverter, input slicing | 0.26, 0.55, 0.18 ps | 0.18, 0.62, 0.16 ps | 0.29, 0.40, 0.20 ps | |
| one stage's bias sensitivity, start and stop | -170, -34 ps/V | -192, -36 ps/V | -159, -46 ps/V | |
| landing code | 9 | 8 | 8 | |
| I1, I2 at the landing code | 0.500, 1.056 uA | 0.500, 1.000 uA | 0.500, 1.000 uA | |
| model LSB | 24.81 ps | 25.34 ps | 24.82 ps | |
| transistor LSB | 26.16 ps | 25.94 ps | 27.00 ps | |
| model offset | -6.6 ps | -10.6 ps | -2.1 ps | |
| transistor offset | -9.8 ps | -17.1 ps | -3.8 ps | |
| model worst DNL, INL | 0.12, 0.25 LSB | 0.11, 0.25 LSB | 0.09, 0.23 LSB | |
| model worst INL over 20 draws | 0.91 LSB | 0.81 LSB | 0.96 LSB | |
| t0, K of the whole fit | 189.6 ps, 25.2 ps uA | 255.7 ps, 27.8 ps uA | 149.4 ps, 26.0 ps uA | |
| worst residual of the whole fit | 2.40 ps | 3.82 ps | 1.32 ps | |
| soft-close threshold | 145.3 ps | 194.0 ps | 124.9 ps | |
| CPU time of a run | 599 s | 1109 s | 475 s | |

The DAC deck gives I1 = 0.500 uA and I2 = 0.5555 uA to 1.3886 uA over the
sixteen codes at tt (1.3872 uA at ss, 1.3888 uA at ff), within 0.2% of the
units the DAC is drawn with, so the landing codes and the LSB error are those
of the constants that the model used before. The ss run spent 565 s of its
CPU time in the single noise deck that then solved the DAC and the extracted
lines at every point of its sweeps. Split in two, the noise decks take 7 s
at ff.

The jitter row holds, but the estimate misses the jitter budget of the
architecture (0.5 ps a stage and 2 ps over 16 stages at ss). Each stage is
0.67 ps to 0.77 ps at ss, most of it from the q inverter, and the conversion
is 3.1 ps (0.12 LSB). The earlier estimate, which read only the current that
discharges qb at half the supply and summed the bias in power, gave 1.11 ps at
ss. The q inverter's part is taken at its highest gain (limits above), so it
is the part to refine before the devices are sized against it.

The CPU times are of one run with six to nine other simulations on the
machine's eight cores. On the schematic lines (2026-12-23) the errors were
1.1%, 2.1% and 0.9%, at landing codes 4, 4 and 3.

The transistor LSB in the table comes from the 24-frame staircase of those
commits, whose steps of 7 ps to 8.5 ps knew each transition to about 3.5 ps.
The bench now places transitions 1 to 7 to 0.5 ps at the model's landing code
(eistak/placement.py, the convert bench's deck holding the code). It first
started from the model's own transitions, moved by the mean error of those
placed; it now starts from the model's offset and LSB and predicts each next
transition from the line through those placed, which needs fewer conversions
(bench cost note, Model bench placement). At tt (commit 5ac80c7, a few other simulations on the machine) it
took 36 conversions and 328 s of CPU and read 25.77 ps against the model's
24.79 ps, 3.8%, with a transistor offset of -7.1 ps. The clean-clone run gives
every corner.

The model reads the LSB 0.6 ps to 2.2 ps low against the transistors at
every corner. The transistor staircase has steps of about 7 ps, which places
each transition within 3.5 ps, and the whole fit of tau2 misses the measured
codes by up to 3.8 ps on the extracted lines, against 1.8 ps on the
schematic. The model's offset is 1.7 ps to 6.5 ps higher than the
transistors', as on the schematic. We expect the cause is that the race
takes each stage's delay from its own margin alone, and so ignores the slower
input edge that a soft close leaves for the next stage.

The model does not carry the capture strobe, bias kick or settling, so its
transition 8 and its DNL of code 7 are not checked against transistors.

### Planted fault

tests/faults/hold7_wire_tenfold.patch enters a wire estimate for the hold
input of start stage S7 as 5 fF where 0.5 fF was meant, so S7 alone drives
4.5 fF more than was meant and its output rises late. The stage deck takes
tau1 as the mean delay from S1 to S7 and spreads the late S7 over six stages,
and the model has no stage of its own for S7. It reads tau1 too long, lands on
a lower code, and predicts a larger LSB there than the transistors give.

Each slip below was run on a patched copy of the tree with `signoff sim
signoff/eistak.toml model --corner C` (extracted lines, model bench). The
15 fF run used the bench of commit bcf2a2a, the others commit 8c05751 or
8a1ae4a.

| slip | tt | ss | ff |
|---|---|---|---|
| S7 hold wire 5 fF (kept) | no figure, see below (tau1 246.8 ps against 239.4 ps, code 4) | no figure, see below (tau1 319.6 ps against 310.3 ps, code 3) | 14.5% (code 5, model 25.05 ps, transistors 21.89 ps) |
| S7 hold wire 4 fF | 15.8% (code 6, model 24.73 ps, transistors 21.36 ps, tau1 245.3 ps) | no figure, see below (tau1 317.8 ps against 310.3 ps, code 4) | 9.3% (code 5) |
| S7 hold wire 15 fF | no figure: tau1 259.9 ps, the model keeps no trial bit and lands on code 0, where the transistor record reads 7 and 8 only | no figure: the soft-close deck cut no stage | not run |
| trim bit 2 at half weight | 5.2% (code 9), the model reading the faulty currents | not run | not run |

Where the bench gave no figure, its 24-frame transistor staircase of that
time started 1.2 LSB below the model's transition 1 and the transistors'
transition 1 lay below that. The record still placed the transitions above
it, whose least-squares slope gave 16.4 ps against the model's 21.5 ps at tt
with 5 fF (transitions 2 to 7, 32%), 12.1 ps against 20.0 ps at ss with 5 fF
(transitions 3 to 7, 65%) and 15.9 ps against 21.9 ps at ss with 4 fF
(transitions 2 to 7, 38%), worked out from the records of those runs.

The transistor side now places transitions 1 to 7 to 0.5 ps from -40 ps up
(below), so it gives a figure wherever the transitions lie. With the 5 fF
slip at tt it lands on code 4 and reads 21.55 ps from the model against
17.64 ps from the transistors, 22.2% (patched copy, `signoff sim
signoff/eistak.toml model --corner tt` at commit 5ac80c7, 635 s of CPU).
In the clean-clone run at commit b3d8eca the fault gave 15.5% at ff (landing
code 5, model 24.99 ps, transistors 21.63 ps), and at ss the model landed on
code 3, where transition 1 lies below a zero interval and no conversion can
place it. The bench now fits the transistor LSB through the transitions above
zero in that case. In the clean-clone run at commit 1e90c64 the fault failed
the row at every corner: 23.2% at tt (landing code 4, model 21.54 ps,
transistors 17.49 ps), 52.1% at ss (code 3, 19.93 ps against 13.10 ps from
transitions 2 to 7) and 15.0% at ff (code 5, 24.99 ps against 21.72 ps).

Before the model took its currents from the DAC deck, the trim DAC with its
bit 2 leg drawn with two mirror units instead of four was the planted fault.
It crossed the row on the schematic lines (40.7% at tt), but on the extracted
lines the model landed on codes 8 to 10, which leave bit
2 clear, and the row held (7.3% at tt, 5.8% at ss, commit 103aba1). Two more
DAC slips stayed under the row as well (bits 1 and 2 swapped, 5.2% at tt and
2.3% at ss, and bit 0 drawn with four units, 6.1% at ss and 4.9% at ff). The
model now reads every DAC current from the DAC netlist at its corner, so a
DAC slip moves the model and the transistors alike and can no longer be
caught by this row. The bit 2 fault was therefore dropped (its run at tt
above shows the DAC deck reading the faulty currents 0.6667 uA to 0.8334 uA
at codes 4 to 7).

A single slow stage in the middle of a line does not cross the row, because
the stage deck averages it into tau1 or tau2 and the transistor fit moves the
same way. With stop stage P3 on the start bias, an earlier version of the
bench read 20.5 ps from the model and 19.4 ps from the transistors (5.3%,
tt), so that slip was not kept as the fault.

## Line array layout

The array is drawn by layout/tdc_lines.py (`make layout` writes
build/gds/tdc_lines.gds). Each pair of tdc_latch_n cells is one tile, and the
tiles run from left to right as idle pair, front pair, stage pairs 1 to 8, load
pair and idle pair. The stop stages form the lower row and the start stages the
upper row, and every cell is placed in the same orientation. The enable channel
between the rows holds the hold-latch stand-ins of the stop line (XPHN, XPHP),
and the strip above the start row repeats it with the hold pins s1 to s8. The
two inverters of the start delay match sit at the left end of the start row.

![tdc_lines as drawn](lines_layout.png)

Inside a cell the n devices sit in the lower half and the p devices in the
upper half, with the gate contacts between them. From the left the columns are
two units of the bias diode, the starving device drawn as seven units of the
same W and L, the enable and input devices, the keeper pair, the two output
inverters and the keeper ties. The diode units and the starving units share one
poly bar, which is the bias net. qb stays in li1 over the span from the input
device to the q inverter, because every fF on qb adds about 12 ps to the LSB
(a schematic with 3.2 fF more on qb gave 63 ps instead of 22 ps).

Every enable wire has the same shape. It leaves qn of Pk on met2, crosses the
channel with one jog and ends on the enable gate of Sk. qn of Sk drives XSEk
over a copy of that wire into a row above the array, and q of Pk reaches its
load in the channel over a copy of the wire from q of Sk to its hold pin. The
line wires between stages are met2, the bias buses vbn1 and vbn2 are met3, and
the diode chains run on met3 from each pair to the next. The enable contacts of
the stop stages are tied down to a vdd line under the array, because the line
wire crosses the cell above them.

The sizes are a table at the top of the script, keyed by the device names of
the netlists. The row heights, the channel and the tile pitch are computed from
it, and a starving device or diode of more units widens the tile.
