# Design notes

## Delay latch

Both lines use one cell, tdc_latch_n. qb is reset high while the input is low,
and pulled down when it rises through the input nfet (W=2.52 L=0.15), the
enable nfet and seven W=0.5 L=1 starving units at the rail. q feeds the next
stage and the hold latch, and qn closes the partner stage. A keeper limited by
W=0.42 L=8 devices resolves a stage cut short with at most 2.6% of the
pull-down at the trip point (Keeper against the pull-down). The input nfet and
the q pfet (W=3.36 L=0.15) set most of the pair mismatch, so they are three and
four times the first cell's area (Device contributions to the stage-pair
mismatch), and seven starving units in place of four keep the LSB near 25 ps.
The delay is close to t0 + K/I, so LSB = K (1/I1 - 1/I2), and on the extracted
lines the model bench at tt fits K = 26.1 ps uA and t0 = 126 ps (tau1 = 178 ps
at 0.50 uA, tau2 = 152 ps at code 8, commit ff0f350).

Two inverters ahead of the start line stand in for the qn path by which stop
stage k closes start stage k. XMNC1 (W=1.26 L=0.2, 12 mV sigma) and XMPC2
(W=1.32) put the offset of the lines alone at -14 ps at tt. A front pair S0/P0,
never read, gives stage 1 the same neighbours as the rest.

- The first stage cell gave K = 25.2 ps uA and t0 = 190 ps (tau1 = 239 ps, tau2 = 215 ps, model bench at tt, extracted lines, commit 8c05751), and its delay match, with a 39 mV nfet, a lines offset of -12 ps.
- The schematic with estimated wire loads gave K near 17 ps uA (tau1 = 179 ps at 0.36 uA), before commit 103aba1 moved the converter to the extracted lines.

## Bias and trim

Eighteen units share the 1 uA reference, so the cascoded W=1 L=8 pfet units of
tdc_dac carry 55.6 nA. The start line gets 9 units (0.50 uA), and the stop line
a base of 9 units plus a 4-bit trim of 444, 222, 111 and 56 nA, so the codes
span 0.50 uA to 1.33 uA (dac_full_scale 1.333 uA at tt and ff, 1.332 uA at ss,
commit 81d646f). A cleared bit is dumped to ground to keep its source settled.
The currents feed diodes of twenty W=0.5 L=1 units in series.

The bias buses run in met3 over the vss rails, and vbn1 carries 1.7 pF of MOS
decoupling (XMCAP1), which keep the tau1 change from S1 to S7 within 1.16 ps at
tt, ss and ff (Bias kick in one conversion, Bias network). vbn2 is not
decoupled, as it must settle after each trim move. The currents are 25/18 =
1.39 times those of the schematic lines. The extracted array gave 40.9 ps at
the old code-8 currents, against 24.3 ps on the schematic, and 26.0 ps, 26.9 ps
and 28.4 ps at tt, ss and ff at the new currents (`signoff sim
signoff/eistak_lines.toml lines --corner tt,ss,ff`, 2026-12-24, first cell).

- The schematic lines used 25 units of 40 nA (0.36 uA on the start line), the trim widened from 0.52 uA to 0.82 uA after the block sweep put 25 ps at 0.52 uA to 0.90 uA over the crossings (benches/sweep/cell_sweep.py).
- Ten stop base units, cut to nine once the decoupling slowed the start line, gave a full scale of 1.39 uA (`signoff sim signoff/eistak.toml dac --corner tt,ss,ff`).

## Drawn lines in the converter

Every converter bench simulates the capacitance-only extraction of the drawn
array (build/gds/tdc_lines.gds) with the other cells from their schematics. The
currents rose 1.39 times (Bias and trim). The delay match drives 5.6 fF on
start_d, not 0.5 fF, so the start output pfet of tdc_edge is the wider one
(3.36 um against 2.0 um), which gave offsets of -8.9 ps, -14.6 ps and -4.6 ps
at tt, ss and ff (commit 103aba1, first cell). The drawn bias nets recover in
about 100 ns, so test frames come every 100 ns (failure note: Bias kick carried
from frame to frame). The clean-clone run at commit 81d646f gives:

| figure | tt | ss | ff |
|---|---|---|---|
| landing code | 4 | 4 | 4 |
| LSB | 25.22 ps | 26.68 ps | 23.44 ps |
| worst DNL | 0.1508 LSB | 0.1701 LSB | 0.1217 LSB |
| calibration, release to settled bias | 3.949 us | 4.052 us | 3.949 us |
| power | 8.651 uW | | |

- Output pfets of 1.50 um (start) and 3.36 um (stop) gave offsets of +20 ps at tt and +34 ps at ss on the drawn lines and calibrated LSBs of 20.0 ps and 16.1 ps (convert bench).
- At 12 ns frames the falling staircase read transitions 6 to 8 about 20 ps later than the rising one.
- The first cell with ten base units landed on codes 8, 8 and 6 at LSBs of 24.46, 25.54 and 23.39 ps and worst DNL 0.23, 0.57 and 0.15 LSB on a 5 ps staircase (clean-clone run at commit 103aba1).

## Corners and mismatch

The input and enable devices, charge sharing on qb and the keeper set part of
each edge, so at fixed currents the LSB spreads 2 to 3 times and the starved
part is 0.2 (ss, 1.7 V, 85 C) to 0.5 (ff, 1.9 V, -20 C) of a stage. Landing
codes 2 to 13 at every crossing and sample replace the starved-share budget
(failure note: A strongly starved cell gains corner spread and loses matching).

The pair bench (benches/pairs.sp) gives each pair's own LSB. On the kept cell
its sigma is 3.6 ps to 4.9 ps over 20 samples at tt, 4.4 ps pooled (`signoff
sim signoff/eistak.toml pairs --corner tt --samples 20`, commit 57ace86; Device
contributions to the stage-pair mismatch), above the 3.5 ps of the budget.
`make crossings` (Crossings of the specified ranges, commit e02e65b) puts the
FSM on codes 2 to 11, settled 3.95 us to 4.22 us after release, with the
landing bench in agreement everywhere.

- The first cell on the schematic lines gave a pair sigma of 4.6 ps to 5.8 ps, and the block sweep 7.0 ps for one stage (`mismatch '{}' 0.36`).
- The search that decided each bit 310 ns after its move landed on codes 2 to 12 (2026-12-25), the first cell on 4 to 12 (2026-12-24), the schematic lines on 2 to 10.

### Offset and transition 1

Calibration puts transition 6 at or below 150 ps, within one trim step, so a
sample's LSB is about (t6 - o)/6 for an offset o, and transition 1 lies near
t6/6 + 5o/6. One code moves transition 6 by about 25 ps at tt, so its mean lies
about half a step below 150 ps. The convert bench at tt gives (commit 81d646f):

| figure over the 20 samples | value |
|---|---|
| worst INL | 0.61 LSB (sample 5), median 0.28 LSB |
| transition 1 | -13.8 ps (sample 1) to 15.3 ps, mean 7.7 ps, sigma 6.1 ps |
| transition 6 | 125 ps to 146 ps, mean 138 ps |
| offset | -43.9 ps (sample 1) to -3.7 ps, mean -15.9 ps, sigma 8.6 ps (5.7 ps without sample 1) |
| calibrated LSB | 22.1 ps (sample 17) to 30.6 ps (sample 1), mean 25.8 ps, 1 of 20 outside 25 +- 3 ps |
| trim | 3 to 6 |

Sample 17 lands one code low (Calibration). Sample 1 has codes 2 and 3 both
37 ps wide, which pulls its offset to -44 ps and its LSB to 31 ps.

The offset is the intercept of the line through transitions 1 to 7. Each pair's
error enters every later transition, and such a random walk gives the intercept
1.31 times the pair sigma. With pair 0 in full and about 1.6 ps from the edge
detector, the offset sigma is about 1.65 times the pair sigma, 7.3 ps at
4.4 ps. The plan's 6 ps needs a pair sigma of 3.5 ps, and every LSB within
25 +- 3 ps needs less, because the trim step takes about 4 ps of that band.

- With the stop set from ca8, a clkb that led clka read near zero, so sample 1 read code 1 from -90 ps up and gave no INL (19 samples, commit f1d0165).
- The search that decided each bit 310 ns after its move gave 0.75 LSB and 4 of 20 LSBs outside 25 +- 3 ps (commit 3e601f1).
- XMPSO at 2.52 um and 2.0 um moved the offset from -11.1 ps to -9.4 ps and -1.9 ps but landed two codes lower at 21.92 ps and 21.72 ps, so neither was kept (convert bench at tt, extracted lines, 2026-12-25, before the stop gate's change).

## Edge detector and capture

clka and clkb pass through identical eight-inverter chains into two OAI21 set
latches, enabled and cleared from ca6 and fired by ca8 and cb8. The stop latch
holds from clkb until clka falls. A clkb that leads clka sets the stop when ca6
rises, two inverters ahead of the start, so it reads 0 even where transition 1
lies below zero (-13.8 ps in sample 1 at tt).

Skew between start and stop is an offset. The architecture allows 5 ps of
systematic skew, and we aim at a sigma of 3 ps or less from tdc_edge alone.
Only the rising edge is timed, so the chain favours it (nfet W=1.68 in odd
stages, pfet W=2.52 in even ones), the set gates have 2.52 um stack nfets, and
the arming inverters are skewed alike so en_stop leads. XMPSO (3.36 um) is
wider than XMPTO (2.0 um) to set the offset, which tracks the path delay.

- Minimum inverters gave a skew sigma of 10.5 ps, mostly from the nfets of the odd stages (4 ps sigma a stage).
- The skewed chain with equal output inverters put the start path 12 ps ahead, 7 ps of it in the set gate, whose top input rises only two inverters before it fires.
- Output pfets of 1.50 um (start) and 3.36 um (stop) gave 1.7, 1.4 and 0.7 ps of skew at tt, ss and ff and 1.6 ps of sigma over 20 samples at tt, for 0.75 pJ a conversion against 0.54 pJ (edge bench, schematic lines, `signoff sim signoff/eistak.toml edge --corner tt,ss,ff`), and the bench has not been run since.
- The stop gate enabled from ca8 made code 1 the widest (failure note: Code 1 was wide where clkb closely follows clka). From ca6 with device bypass in the search the DNL was 0.102, 0.170 and 0.069 LSB (commit b1a7cdc).

### Load pair and capture

A load pair S9/P9 follows stage 8, so P8 is loaded like every stop stage. The
capture strobe rises four inverters after the stop edge leaves P9, or when clka
falls (from a tap four inverters ahead of the first line clear), whichever is
first. tdc_hold, a C2MOS latch, holds therm until the next strobe. A start
stage passes only if its partner's qn falls more than about 100 ps after its
input, and a close up to about 140 ps after it slows the stage (soft close).

- The capture bench (schematic lines, first cell, trims 6, 6 and 3) put code 7 within 0.1 LSB of codes 5 and 6 and the strobe 223, 263 and 224 ps after S8 at tt, ss and ff.

## Calibration

tdc_cal holds trim at 1000 in reset and decides the top bit on the first whole
frame after release. Six or more ones keep the trial bit. Every later trial
moves vbn2 by four, two or one code, and vbn2 settles with a time constant of
200 ns to 310 ns over the crossings, with a slower tail after some moves.
tdc_cal therefore counts SETTLE_CYCLES = 47 clk cycles from each trim move, and
a frame whose clka rise is registered before the count has run out is read but
decides nothing. At 50 MHz every bit after the first is decided at least 900 ns
after its move. In the datasheet's frames (550 ns apart, clka high 50 ns) the
trim moves 110 ns to 150 ns into a frame, so one frame is discarded and the
next decides 950 ns to 990 ns after the move. The search, run without device
bypass (failure note: Device bypass moved the calibration), takes seven frames,
done rises 3.54 us after release, and the trim is frozen until the next reset.

The settle deck (benches/settle.sp, `make design`) steps the trim through every
trial move of the search and the two reset moves to 1000 (from 0 and from 15),
each held for 2 us with both clocks low, and reads vbn2 against its value at
the end of each hold. The residual is in codes 900 ns after the move, worst
over the trial moves of each size (`signoff sim design/eistak_design.toml
settle --corner tt,ss,ff`, and `--at vdd=1.7,1.9 --at temp=-20,85` for the
crossings, extracted lines, 2026-12-26):

| place | 4-code move | 2-code move | 1-code move | reset to 1000 within 0.1 code | slowest time constant |
|---|---|---|---|---|---|
| tt | 0.043 | 0.030 | 0.018 | 0.83 us | 240 ns |
| ss | 0.032 | 0.022 | 0.014 | 0.78 us | 226 ns |
| ff | 0.059 | 0.039 | 0.024 | 0.89 us | 256 ns |
| ss, 85 C, 1.7 V | 0.147 | 0.092 | 0.056 | 1.17 us | 312 ns |
| other eleven crossings, worst | 0.096 | 0.060 | 0.037 | 1.03 us | 287 ns |

The worst place is ss, 85 C, 1.7 V, where the four-code move to 12 leaves
0.15 code at 900 ns and about 0.12 code at the 950 ns to 990 ns of the
datasheet's frames. The top bit relies on reset having held the trim at 1000,
which after a move from 0 or 15 takes up to 1.17 us to come within 0.1 code, so
a later calibration needs rst_n low for at least 1.2 us.

The landing bench checks the search against settled frames. It calibrates on
the convert bench's circuit, then holds the landing code and the code above it,
each from its own operating point, for three calibration frames and reads the
last. The landing must read six or more ones and the code above five or fewer
(landing row at tt, ss and ff). `make crossings` runs it at every crossing
(Crossings of the specified ranges) and `make landing` over the 20 mismatch
samples of the inl row (Landing over the mismatch samples).

At commit e02e65b (2026-12-26, extracted lines) the landing row reads code 4
with 6 and 5 ones at tt, ss and ff, and 19 of the 20 samples land on the
settled frames, on codes 3 to 6. Sample 17 lands on code 3, where settled
frames read 7 ones. Its code 4 reads 5 ones in the first held frame, from a
bias at rest, and 6 in the next two, so its 5/6 transition at code 4 lies
within 0.3 mV of vbn2 (0.015 code) of 150 ps. The frame that decided bit 2 at
code 4 saw vbn2 0.66 mV (0.035 code) above its settled value and read 5.
Settling to 0.015 code would take about 1.2 us at tt, a third frame for every
bit and 5.2 us of calibration, over the 5 us of the specification, so the miss
stays on the pending list.

- One discarded 250 ns frame after each move decided each bit about 310 ns after it, and ss landed one code low (failure note: The search decided on an unsettled stop bias).

## Model

The model (eistak/model.py) races one conversion stage by stage with
tau = t0 + K / I, on the I1 and I2 that its bench's DAC deck measures, so a DAC
slip moves model and transistors alike. One t0 and K miss tau2 by up to 1.0 ps
at tt and 1.8 ps at ff, so tau1 is taken as measured and tau2 from t0 + K / I2
through the two nearest measured codes. Start stage k passes only if its margin
(S(k-1) rising to qn of Pk falling) reaches the soft-close threshold, and then
takes tau1 plus the excess at that margin. A mismatch sample adds a seeded
Gaussian draw of 5.2 ps sigma (pair 4 of the first cell, schematic lines) to
each start stage. It has no strobe, bias kick or settling, so its transition 8
is not checked.

### Parameters

The model bench (`signoff sim signoff/eistak.toml model --corner tt`) fits
every parameter at the corner in its own decks:

| parameter | deck | how it is taken |
|---|---|---|
| I1, I2 at codes 0 to 15 | DAC | tdc_dac into the idle lines' diodes. A missing, repeated or non-positive code fails the bench |
| tau1, tau2 | stage | stages 1 to 7, both edges free, at codes 0, 3, 8 and 15 |
| threshold, excess | soft close | eight frames from 130 ps in eighths of an LSB, the excess over the ten widest margins |
| clka to S0, clkb to P0, q to qn, S0 free delay | soft close | mean over the frames |

The transistor LSB comes from transitions 1 to 7 placed to 0.5 ps at the
model's landing code (bench cost note, Model bench placement).

### Jitter estimate

The jitter is an ESTIMATE, and the bench prints it as one. ngspice has no
periodic noise analysis, so each part comes from .noise at a fixed operating
point over 1 MHz to 100 GHz, averaged over the time the edge takes at its node
and divided by the slew there. One start and one stop stage sit on noiseless
copies of vbn1 and vbn2. With qb held at the q trip point, the noise current
into qb (MN1 to MN3, keeper) is divided by the stage current and the noise at q
(MP2, MN4) by the slew of q. With qb at half supply, the noise referred to the
input (mostly MN1) is divided by the slew of q too. These parts add in power
over nine stages a line, plus the closing qn inverter. The bias noise adds in
amplitude over a line's nine stages, at -(K / I) times gm/I a stage, and the
lines add in power. The bench fails on a netlist holding a resistor. Every
operating point is static, and the q inverter is taken at its highest gain.

### Figures

Model bench, clean-clone run of `.ci/run` at commit 81d646f:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lsb_error_pct (model_agreement) | 2.972% | 1.31% | 3.201% | 10% |
| jitter_lsb (estimate) | | 0.06971 LSB | | 0.3 LSB at ss |

- The first cell (model bench, extracted lines, 2026-12-24, commits 8c05751 and 8a1ae4a) gave an lsb_error_pct of 5.16%, 2.31% and 8.06% and a jitter of 0.127, 0.124 and 0.119 LSB, 0.67 ps to 0.77 ps a stage at ss against the architecture's 0.5 ps, with the model offset 1.7 ps to 6.5 ps above the transistors'.
- The estimate from the qb discharge alone, bias summed in power, gave 1.11 ps at ss.
- The transistor LSB came from a 24-frame staircase of 7 ps to 8.5 ps steps until placement, whose first run at tt read 3.8% (commit 5ac80c7).

### Planted fault

tests/faults/hold7_wire_fortyfold.patch puts 20 fF where 0.5 fF was meant on
the hold input of S7. The stage deck spreads the late S7 over six stages and
reads tau1 too long (187.9 ps against 177.8 ps at tt), so the model lands on
code 3 against 7 and reads 25.7 ps against 19.7 ps (30%, commit ff0f350), and
53.1% on the model_typical row at commit 81d646f.

- hold7_wire_tenfold (4.5 fF) caught the first cell (23.2%, 52.1% and 15.0%, commit 1e90c64) and reads 9.0% on the resized cell (commit 81d646f), a listed miss.
- Trim bit 2 with half its units read 40.7% at tt on the schematic lines but 7.3% and 5.8% at tt and ss on the extracted lines (commit 103aba1), and was dropped once the model read the DAC deck.
- Stop stage P3 on the start bias read 20.5 ps from the model and 19.4 ps from the transistors (5.3% at tt, an earlier bench), because the stage deck averages one slow stage into tau2.

## Line array layout

layout/tdc_lines.py draws the array (`make layout`), one tile a pair: idle
pair, front pair, pairs 1 to 8, load pair and idle pair, stop stages below and
start stages above, all in one orientation. The channel holds the stop line's
hold-latch stand-ins, and the start delay match sits at the left end. It covers
11929 um2 (commit ff0f350), 3.1 times the first cell's area.

![tdc_lines as drawn](lines_layout.png)

From the left a cell holds two bias diode units, the seven starving units on
the same poly bar, the enable and input devices, the keeper and the inverters.
qb stays in li1, because every fF on it adds about 12 ps to the LSB. Each
enable wire leaves qn of Pk on met2 with one jog to Sk, and the bias buses run
in met3 over each row's vss rail, away from the line wires.
