# Eistak

Eistak is a self-calibrating 8-stage Vernier delay-latch time-to-digital
converter on SKY130, the fine interpolator beside each column of a SPAD
time-of-flight sensor. A start line and a faster stop line of starved delay
latches race each other, so the stop edge gains one LSB (tau1 - tau2) at every
stage and the number of start stages passed is the code (0 to 8, 8 being
overflow). A 4-bit trim DAC sets the stop-line current, and a SAR calibration
FSM trims it at reset release so that a 150 ps interval sits on the 5/6
transition (25 ps LSB).

```
 clka ─┬─► tdc_edge ── start ─► 2 inv ─► S0 ─► S1 ─► ... ─► S8 ─► S9   start line, vbn1 (fixed 0.50 uA)
 clkb ─┼─►          ── stop ──────────► P0 ─► P1 ─► ... ─► P8 ─► P9   stop line, vbn2 (trimmed)
       │            ── en_stop ─► P0                                  Pk closes Sk through its qn
       │                          S1..S8 ─► tdc_hold x8 ─► therm[7:0] ──┐
       └─ strobe (P9, or clka falling, first wins) ─►                   │
 iref ─► tdc_dac ── vbn1, vbn2 (diodes in the array)                    │
            ▲ trim[3:0]                                                 │
 clk, rst_n ─► tdc_cal (SystemVerilog, ngspice d_cosim) ◄── clka, therm ┘ ─► done
```

## Results

The datasheet (doc/datasheet.md) gives the ports, the timing, the curves and
every row at every corner. The converter figures come from the extraction of
the drawn line array (capacitance only) with the edge detector, the hold
latches and the DAC from their schematics (transistor netlists with junction
areas and estimated wire loads). The array is also signed off on its own
(below). The convert bench calibrates with the FSM and then places every
transition 1 to 8 within 0.5 ps, each conversion a run of its own from the
operating point (bench cost note, Convert bench: placement). doc/results.py
writes the tables below from the clean-clone run that they name.

<!-- results: written by doc/results.py, do not edit -->

From the clean-clone run of `.ci/run` at commit 81d646f (2026-12-26, 91 min of make test on 8 cores with at most four simulations at once, SIGNOFF OPEN and SIGNOFF PASS).

| row | tt | ss | ff | limit | unit | netlist |
|---|---|---|---|---|---|---|
| function_typical | 0 |  |  | at most 0 | codes | extracted tdc_lines, other cells schematic |
| function | 0 | 0 | 0 | at most 0 | codes | extracted tdc_lines, other cells schematic |
| lsb | 25.22 | 26.68 | 23.44 | at least 20, at most 30 | ps | extracted tdc_lines, other cells schematic |
| dnl | 0.1508 | 0.1701 | 0.1217 | at most 0.6 | LSB | extracted tdc_lines, other cells schematic |
| inl | 0.6091 (worst of 20 samples) |  |  | at most 0.8 | LSB | extracted tdc_lines, other cells schematic |
| calibration_time | 3.949 | 4.052 | 3.949 | at most 5 | us | extracted tdc_lines, other cells schematic |
| power | 8.651 |  |  | at most 20 | uW | extracted tdc_lines, other cells schematic |
| dac_full_scale | 1.333 | 1.332 | 1.333 | at most 4 | uA | extracted tdc_lines, other cells schematic |
| jitter |  | 0.06971 |  | at most 0.3 | LSB rms | model (estimate) on block runs (extracted tdc_lines, other cells schematic) |
| model_agreement | 2.972 | 1.31 | 3.201 | at most 10 | % | model against transistors (extracted tdc_lines, other cells schematic) |
| logic_bench | 0 |  |  | at most 0 |  | RTL (Icarus) |
| logic_reset | 0 |  |  | at most 0 |  | RTL (Icarus) |
| flow_setup | 5.964 |  |  | at least 0 | ns | routed design |
| flow_hold | 0.1331 |  |  | at least 0 | ns | routed design |
| flow_violations | 0 |  |  | at most 0 |  | routed design |
| power_stretch | 8.651 |  |  | at most 10 (stretch) | uW | extracted tdc_lines, other cells schematic |
| dnl_stretch | 0.1508 | 0.1701 | 0.1217 | at most 0.3 (stretch) | LSB | extracted tdc_lines, other cells schematic |
| codes | 0 |  |  |  | codes | extracted tdc_lines, other cells schematic |
| landing | 0 | 0 | 0 |  |  | extracted tdc_lines, other cells schematic |
| model_typical | 2.972 |  |  |  | % | extracted tdc_lines, other cells schematic |

| sample | LSB (ps) | offset (ps) | trim | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|---|
| 1 | 30.60 | -43.9 | 4 | 0.47 | 0.25 |
| 2 | 23.67 | -10.4 | 4 | 0.43 | 0.35 |
| 3 | 24.18 | -11.9 | 3 | 0.30 | 0.20 |
| 4 | 26.09 | -23.1 | 3 | 0.12 | 0.16 |
| 5 | 26.51 | -11.0 | 4 | 0.61 | 0.30 |
| 6 | 23.61 | -3.7 | 4 | 0.30 | 0.37 |
| 7 | 26.35 | -11.9 | 4 | 0.27 | 0.33 |
| 8 | 26.79 | -15.0 | 4 | 0.32 | 0.33 |
| 9 | 25.97 | -19.2 | 3 | 0.17 | 0.16 |
| 10 | 25.70 | -21.3 | 5 | 0.21 | 0.25 |
| 11 | 25.32 | -19.9 | 4 | 0.17 | 0.22 |
| 12 | 25.85 | -11.0 | 5 | 0.31 | 0.37 |
| 13 | 25.23 | -13.5 | 5 | 0.25 | 0.26 |
| 14 | 26.57 | -18.5 | 4 | 0.22 | 0.13 |
| 15 | 25.43 | -13.9 | 5 | 0.15 | 0.15 |
| 16 | 25.80 | -7.5 | 6 | 0.38 | 0.31 |
| 17 | 22.12 | -6.1 | 3 | 0.37 | 0.42 |
| 18 | 27.72 | -23.0 | 5 | 0.19 | 0.16 |
| 19 | 25.04 | -19.7 | 3 | 0.16 | 0.14 |
| 20 | 26.64 | -13.8 | 5 | 0.30 | 0.26 |

Over 20 samples: INL worst 0.61 LSB and median 0.28 LSB, offset sigma 8.6 ps, LSB 22.12 ps to 30.60 ps.

<!-- end of results -->

The stop set gate is enabled from ca6, two inverters ahead of the input that
fires it (failure note: Code 1 was wide where clkb closely follows clka), and
the FSM's search runs without device bypass, which had moved its landing by
one or two codes through the slow bias nodes (failure note: Device bypass
moved the calibration), and it decides each bit at least 900 ns after the
trim move before it, on a settled stop bias (failure note: The search
decided on an unsettled stop bias). The FSM lands on code 4 at tt, ss and ff
in the convert bench, and the landing row finds each landing on the settled
calibration frames. Over the 20 mismatch samples the worst INL is 0.61 LSB
(sample 5) and the median 0.28 LSB, so the inl row is met with 0.19 LSB to
spare. Sample 1 has its transition 1 at -13.8 ps and reads 0 below it,
because a clkb that leads clka sets the stop two inverters ahead of the
start. The search that decided each bit 310 ns after its move gave 0.75 LSB
(sample 5, commit 3e601f1), with bypass in the search 0.61 LSB (commit
b1a7cdc), the kept cell with the kicked bias 0.92 LSB (commit 193daad) and
the first stage cell 1.22 LSB (commits 1e90c64 and afbc9c2).

At every crossing of process with 1.7 V, 1.9 V, -20 C and 85 C, and with the
passives against the transistors, the FSM lands on codes 2 to 11 and settles
within 4.22 us of reset release, and the landing bench finds every landing on
the settled frames (`make crossings`, 2026-12-26 at commit e02e65b, extracted
lines; Crossings of the specified ranges). The lowest code is at ff, -20 C
and at tt, 1.9 V, -20 C, and the highest at ss, 85 C, at either supply. The stage
bench puts 25 ps at codes 3.0 to 10.7, with the nodeset that keeps its
operating point at ff, 1.9 V, -20 C true (failure note: The stage bench
started from a false operating point). The starved part of a stage was
0.2 to 0.5 of its delay over the crossings on the schematic, not the half
that the plan asks for, and the pair-LSB sigma is 4.6 ps to
5.8 ps over 20 mismatch samples against a 2.5 ps budget
(failure note: A strongly starved cell gains corner spread and loses matching).

### Drawn line array

The lines alone, from the capacitance-only extraction of the drawn array, fed
with the nominal currents of trim code 8 (0.50 uA and 1.00 uA) by the lines
bench of `signoff/eistak_lines.toml`. The bench places every transition 1 to 8
within 0.5 ps, each conversion a transient run of its own from the operating
point (bench cost note, Lines bench). The figures below come from the
clean-clone run of `.ci/run` at commit ff0f350, on the resized stage (input
nfet W=2.52, q pfet W=3.36, seven starving units, keeper limiters L=8). The
planted layout fault (stop stage P4 at the far end of a spare row) gave a
worst DNL of 1.61 LSB to 1.95 LSB at tt, ss and ff in that run, against
0.6 LSB.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| worst DNL, codes 1 to 7 | 0.12 LSB | 0.13 LSB | 0.10 LSB | 0.6 LSB |
| LSB, fit of transitions 1 to 7 | 28.3 ps | 32.8 ps | 25.2 ps | |
| offset | -14.5 ps | -31.0 ps | 0.1 ps | |
| DRC (Magic full rules and the kit's KLayout deck) | 0 errors | | | 0 |
| LVS (netgen) | 514 devices and 16 ports match | | | |
| area | 11929 um2 | | | |

The first stage cell gave 0.18, 0.35 and 0.05 LSB of DNL and 3820 um2 (lines
bench, commit ff1be4a); the resized rows are as tall as the widest devices.
Its drawn lines ran slower than the schematic (LSB 41 ps against 24 ps at the
old code-8 currents), so every DAC current was raised 1.39 times (design
notes, Bias and trim, and Drawn lines in the converter).

### Encoder

tdc_encode turns therm into a binary code of 0 to 8 by counting its ones. A
stage cut part-way by the stop edge can leave one bubble next to the edge
(11101000), and the count then reads the code of the clean word with the same
number of ones, which is within one code of the edge. The logic bench checks
every clean code, a bubble on either side of the edge at every code and all
256 words, and the reset test checks that its code is never unknown once therm
is known.

### Logic flow

The calibration FSM (tdc_cal) and the encoder (tdc_encode) are placed and
routed together as tdc_logic by the stock OpenROAD-flow-scripts with
sky130_fd_sc_hd, on a 60 um by 60 um die. The encoder reads the same therm bus
as the FSM, and its code output stays combinational. clk runs at 50 MHz, every
other port gets 20% of the period as input or output delay, and clka and rst_n
are not timed because they enter through the FSM's synchronisers.

The flow repairs timing with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty of the cells loaded together, which enclose the specified
supply and temperature ranges, and with a hold margin of 0.1 ns. After routing,
slack is read at both corners with a 5% early and late derate, on the
parasitics that OpenRCX extracts from the routed design. The platform has one
set of extraction rules, so both corners use nominal RC. The violation count
adds the detailed router's DRC markers, the antenna check of the routed nets and
the kit's KLayout DRC deck on the final GDS.

Figures from the flow bench of the clean-clone run of `.ci/run` at commit
81d646f (the bench has no corner of its own). `bash flow/run.sh` gave the
same figures on the same commit.

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack | 5.96 ns | 10.26 ns | at least 0 |
| worst hold slack | 0.29 ns | 0.13 ns | at least 0 |

The routed design has no routing, antenna or DRC violation (limit 0), and
holds 164 cells besides fill, with 1490 um2 of cell area.

The worst setup path runs from therm through the encoder's adder tree to code,
and arrives 10.0 ns after the clock at slow against the 16 ns that the port
delays leave. The worst hold slack is the removal check of the trim and
frame registers against the reset synchroniser at fast. One run takes about 2.6 min on one core,
nearly all of it CPU time and more than half of it in the routers' pin access.

## Bench cost

CPU time of one run in the clean-clone run of `.ci/run` named below, with at
most four simulations at once, so an idle core is faster. A deck reports
ngspice's "Total analysis time" in its log and a command bench its own cpu_s.
The whole of `make test` in that run took 20804 s of CPU (20737 s user and
67 s system, 5.78 CPU-hours, from the line that `.ci/run` prints) and 91 min
on 8 cores with nothing else on the machine, over the 4 CPU-hours of the
plan, against 3.98 CPU-hours at commit 3e601f1, 3.74 at commit b1a7cdc, 3.19
at commit afbc9c2 (the first stage cell) and 11.7 at commit 103aba1. The
host ran slower that day: the benches whose work did not change took 1.18 to
1.85 times their CPU time at commit 3e601f1, and side by side at the same
time the convert bench at tt took 0.85 and the function bench 0.94 of the
CPU time of commit 272f00b (bench cost note, Settled search and the landing
bench). The CPU time of one run moves with the load of the machine's host:
one conversion took 2.9 s to 15.8 s of CPU alone on this machine at
different times of the same day. The sum stays on the pending list until a
run on this host meets it. The
changes that were made and the options that were tried and rejected are in the bench
cost note (doc/).

<!-- cost: written by doc/results.py, do not edit -->

From the clean-clone run of `.ci/run` at commit 81d646f (2026-12-26, 91 min of make test on 8 cores with at most four simulations at once, SIGNOFF OPEN and SIGNOFF PASS).

| configuration | bench | runs | CPU time of one run (s) | median (s) |
|---|---|---|---|---|
| eistak | calibrate | 3 | 222 to 256 | 240 |
| eistak | codes | 1 | 181 | 181 |
| eistak | codes (planted faults) | 2 | 215 to 219 | 217 |
| eistak | convert | 23 | 430 to 595 | 522 |
| eistak | dac | 3 | not in the logs |  |
| eistak | flow | 1 | not in the logs |  |
| eistak | function | 3 | 1164 to 1302 | 1206 |
| eistak | landing | 3 | 216 to 243 | 232 |
| eistak | logic | 1 | not in the logs |  |
| eistak | logic (planted faults) | 1 | not in the logs |  |
| eistak | model | 3 | 374 to 399 | 389 |
| eistak | model (planted faults) | 2 | 389 to 456 | 422 |
| eistak | power | 1 | 376 | 376 |
| eistak_lines | lines | 3 | 108 to 140 | 117 |
| eistak_lines | lines (planted faults) | 3 | 110 to 130 | 111 |

<!-- end of cost -->

The function, convert, power, main and codes benches load therm with
sky130_fd_sc_hd__buf_2, whose input capacitance in the kit's Liberty is within
3% of the D pin of sky130_fd_sc_hd__dfxtp_1. The calibrate bench keeps the
real flip-flops at every corner. Device bypass is on in the placement of
single conversions and off wherever frames follow each other (see above). The
FSM clock is a digital source, so its edges are no breakpoints of the analog
solver, and the benches that calibrate take steps of up to 10 ns in idle time.
The two circuit faults run the codes bench, eleven frames at a fixed trim,
in place of the function bench.

The convert bench is three fifths of the sum. Each of its 23 runs calibrates
(127 s to 191 s, up to the frame before the spare one) and then converts 33
to 45 times, 8 s to 11 s a conversion in that run. The model bench places
transitions 1 to 7 the same way at the model's landing code, predicting each
from the line through those placed.

Rows that are not met yet, and parts that are not built yet, are listed in
`signoff/pending` with their reasons.

## Commands

| command | what it does |
|---|---|
| `make layout` | draws the line array into build/gds/tdc_lines.gds |
| `make sim` | the main job: builds the FSM and the stimuli, then runs the main bench at tt (calibration by the FSM, then one conversion in the middle of every code, one below zero and one without a stop edge) and prints the trim, each code, the code faults and ngspice's CPU time. The main bench starts from the operating point and releases rst_n after 2 us, and its search and frames run without device bypass. On a clean clone of commit 81d646f, on an idle machine on 2026-12-26, it took 400 s from start to end (384 s of ngspice analysis) and read trim 4 with no code fault, over the 5 min of the plan. On that host that day commit 272f00b took 498 s, against 262 s when it was measured on 2026-12-25 (bench cost note, Settled search and the landing bench) |
| `make test` | the tests: the Python unit tests, then `signoff run` whole on each configuration in `signoff/`, one after the other, each with at most four simulations at once (`SIM_JOBS`) |
| `make flow` | places and routes the logic with the stock OpenROAD flow in build/flow, and prints its worst slack and violation count |
| `signoff sim signoff/eistak_lines.toml lines --corner tt` | the lines bench of the drawn array at one corner: places transitions 1 to 8 within 0.5 ps and prints the DNL, LSB, offset, conversions and CPU time |
| `make crossings` | outside CI: the stage, calibrate and landing benches at every crossing of process with 1.7 V, 1.9 V, -20 C and 85 C, and with the passives against the transistors; writes doc/crossings.md |
| `make landing` | outside CI: the landing bench at tt over the 20 mismatch samples of the inl row; writes doc/landing.md |
| `make design` | outside CI: the device table of one stage pair at tt, and the keeper DC deck and the bias-kick, bias-carry, power-up and trim-settling decks at tt, ss and ff (design/eistak_design.toml); their figures are in the notes Device contributions to the stage-pair mismatch, Keeper against the pull-down, Bias kick in one conversion and Calibration |
| `python3 doc/results.py --label RUN` | writes the results tables of the README and the datasheet (and, with `--cost --marker cost`, the CPU times) from the run in build/signoff/eistak |
| `python3 doc/plots.py` | draws the datasheet's curves from the run in build/signoff/eistak and a stage run at tt, ss and ff in build/signoff/eistak.sim.stage |

`make test` is what CI runs (`.ci/run`, which also installs the packages that
the build uses and prints `signoff/pending`).

The project needs `signoff`, the sign-off command of this machine, with
ngspice 45, Verilator, Icarus Verilog, the SKY130 kit under `PDK_ROOT` and
OpenROAD-flow-scripts under `FLOW_HOME`. The
last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list
`signoff/pending`, which holds each row that is not met yet and each part
that is not built yet, with its reason.

## Layout of the sources

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: tdc_latch_n, tdc_lines, tdc_edge, tdc_hold, tdc_dac, tdc_top |
| `layout/` | tdc_lines.py, the klayout.db script that draws the line array, and the LVS netlist writer |
| `rtl/` | tdc_cal.sv (the SAR FSM), its d_cosim wrapper, and tdc_encode.sv (the thermometer to binary encoder) |
| `flow/` | the top, configuration, constraints and scripts of the logic's OpenROAD flow |
| `benches/` | ngspice decks of the sign-off benches, the main bench of `make sim`, the fixed-trim codes bench, the FSM bridges, the therm loads, the logic testbenches, the option check and maximum-step decks, the stage, capture, pair and edge benches, the keeper, bias-kick, bias-carry, power-up and trim-settling decks, and the block sweep of the delay cell (sweep/) |
| `crossings/` | the configuration, script and table writer of `make crossings`, and the table writer of `make landing` |
| `design/` | the configuration of `make design` |
| `eistak/` | Python: measurement of LSB, DNL, INL and offset, stimulus generator, frame reader, capture and soft-close reader, the converter model and its model bench, the transition placement, the ngspice session, the landing bench, the lines bench, the device-table bench and the trim-settling measurement |
| `signoff/` | the two configurations (converter and drawn lines), the locked limits and the pending list |
| `tests/` | unit tests, their cases, and planted faults |
| `doc/` | datasheet, design review, design notes, failure notes, the datasheet's plots with their script (plots.py), the table writer of the results (results.py), and the picture of the layout (with its script) |
